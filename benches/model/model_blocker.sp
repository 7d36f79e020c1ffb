corduo model: small tone under a stepped blocker of the other band

.include header.spice
.include parameters.spice
.include fixture.sp
.include blocker_drive.spice

* the model in place of the transistors
.subckt corduo rf_p rf_n out_p out_n band_sel enable iref vdd vss
Nmodel rf_p rf_n out_p out_n band_sel enable iref vdd vss corduo_fitted
.ends

* supply, reference and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 dc {band_level * vdd}
Venable enable_drive vdd 0

* small tone and blocker, half the EMF a side in anti-phase
* blocker_drive.spice holds the blocker's peak EMF against time in Vblocker, the small tone's peak
* EMF, both frequencies, the band's level and the run's time step and length.
Bsource_p emf_p 0 v = 0.5 * (signal_peak * sin(2 * pi * signal_frequency * time)
+ + v(blocker) * sin(2 * pi * blocker_frequency * time))
Bsource_n emf_n 0 v = -0.5 * (signal_peak * sin(2 * pi * signal_frequency * time)
+ + v(blocker) * sin(2 * pi * blocker_frequency * time))

.tran {step_time} {stop_time} 0 {step_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n emf_p emf_n n.xdut.nmodel#inner_p n.xdut.nmodel#source_p
run

* gate-source swing of the model's p side
* The internal nodes of an OSDI device are named instance#node.
let gate_source_p = v(n.xdut.nmodel#inner_p) - v(n.xdut.nmodel#source_p)
wrdata blocker_sweep.txt v(out_p) v(out_n) v(emf_p) v(emf_n) gate_source_p
.endc
.end
