corduo isolation of the 5.2 GHz state, split into the output's Norton current and impedance

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* read the tank inductance of the top level
Btank tank_probe 0 v = tank_l

* supply, reference, balun, 5.2 GHz state
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc {vdd}
Venable enable_drive vdd 0

* differential short across the outputs, open in the first run
* A capacitor moves no operating point, so both runs share one. 1 aF is 23 Gohm at 7 GHz.
Vshort out_p short 0
Cshort short out_n 1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tank_l = v(tank_probe)
print tank_l > tank.txt
destroy
save out_p out_n emf_p emf_n i(Vshort)
ac lin 601 1e9 7e9
wrdata open.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
destroy
alter Cshort capacitance = 1
ac lin 601 1e9 7e9
wrdata short.txt i(Vshort) v(out_p) v(out_n) v(emf_p) v(emf_n)
.endc
.end
