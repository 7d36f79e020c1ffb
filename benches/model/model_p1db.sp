corduo model: input power sweep at 2.44 GHz, 2.4 GHz state

.include header.spice
.include parameters.spice
.include fixture.sp
.include drive.spice

* the model in place of the transistors
.subckt corduo rf_p rf_n out_p out_n band_sel enable iref vdd vss
Nmodel rf_p rf_n out_p out_n band_sel enable iref vdd vss corduo_fitted
.ends

* supply, reference and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 dc 0
Venable enable_drive vdd 0

* tone of stepped amplitude, half the EMF a side in anti-phase
* drive.spice holds the peak EMF against time in Vamplitude, the tone's frequency and the run's
* time step and length.
Bsource_p emf_p 0 v = 0.5 * v(amplitude) * sin(2 * pi * tone_frequency * time)
Bsource_n emf_n 0 v = -0.5 * v(amplitude) * sin(2 * pi * tone_frequency * time)


.tran {step_time} {stop_time} 0 {step_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n emf_p emf_n
run
wrdata sweep.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
.endc
.end
