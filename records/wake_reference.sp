corduo wake-up into the 2.4 GHz state with the reference stopped in power-down

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* solve with KLU
* KLU took 11% to 53% off the transient benches' runs at ss_hot with the same figures to three
* digits or better. The noise benches keep the default solver, because KLU breaks .noise.
* The transient solves to a relative tolerance of 1e-3, as wake24 does, so the two compare alike.
.options klu reltol=1e-3

* steady supply
Vdd vdd 0 {vdd}

* reference off at the operating point, stepped to 100 uA with enable at 10 ns
* An ideal source with a 1 ns edge: the radio starts its reference together with enable.
Iref vdd iref dc 0 pwl(0 0 10n 0 11n 100u)

* two tones at -40 dBm each, 100 ohm differential
* Each side carries half of the 8.944 mV peak EMF of each tone, the two sides in anti-phase.
Vsource_p emf_p tone_p sin(0 4.472m 2.44e9 0 0 0)
Vtone_p tone_p 0 sin(0 4.472m 5.25e9 0 0 0)
Vsource_n emf_n tone_n sin(0 4.472m 2.44e9 0 0 180)
Vtone_n tone_n 0 sin(0 4.472m 5.25e9 0 0 180)

* select 5.2 GHz at the operating point, 2.4 GHz at 5 ns while still powered down
Vband band_drive 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0)

* power down at the operating point, wake at 10 ns
* The operating point takes the dc values, so the run starts from a long power-down with both off.
Venable enable_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf_p emf_n out_p out_n vdd iref xdut.vg1 xdut.vcas xdut.sw_gate xdut.sw_bias vdd#branch
* Steps of 9.5 ps keep 20 points in each period of the upper tone, as the fit needs. The run
* lasts 220 ns past enable, a settling time of up to 200 ns and a settled 20 ns to fit.
tran 9.5p 230n 0 9.5p

* record the operating point that the run starts from
* The supply feeds nothing but corduo there, because the reference source is at 0.
let supply = v(vdd)[0]
let supply_current = -vdd#branch[0]
let vg1 = v(xdut.vg1)[0]
let vcas = v(xdut.vcas)[0]
let reference = v(iref)[0]
let switch_gate = v(xdut.sw_gate)[0]
let switch_bias = v(xdut.sw_bias)[0]
print supply supply_current vg1 vcas reference switch_gate switch_bias > wake_op.txt
wrdata tones.txt v(emf_p) v(emf_n) v(out_p) v(out_n)
.endc
.end
