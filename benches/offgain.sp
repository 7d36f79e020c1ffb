corduo gain and input match in power-down

.include ../spice/corduo.sp
.include fixture.sp

* supply, reference, balun, enable low
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc 0
Venable enable_drive 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* powered-down operating point
op
let supply = v(vdd)
let gate = v(xdut.vg1)
let cascode = v(xdut.vcas)
set supply_volts = "$&supply"
print gate cascode > offgain_op.txt
destroy

* both band_sel levels
save out_p out_n rf_p rf_n emf_p emf_n
ac lin 601 1e9 7e9
wrdata off_low.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
destroy
alter Vband dc = $supply_volts
ac lin 601 1e9 7e9
wrdata off_high.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
.endc
.end
