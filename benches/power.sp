corduo supply power in both band states

.include ../spice/corduo.sp
.include fixture.sp

* supply, reference, quiet balun
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 0
Vsource_n emf_n 0 0

* change band at 200 ns
Vband band_drive 0 pulse(0 {vdd} 200n 100p 100p 1 2)
Venable enable_drive vdd 0

.control
set num_threads=1
save vdd i(Vdd)
tran 0.1n 400n
let power = -v(vdd) * i(Vdd)

* average each settled state
meas tran power_24 avg power from=150n to=200n
meas tran power_52 avg power from=350n to=400n
let supply_mw = 1e3 * max(vecmax(power_24), vecmax(power_52))
echo "supply_mw = $&supply_mw"
.endc
.end
