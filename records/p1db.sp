corduo input power sweep for the transistor P1dB record

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* band select, 0 for 2.4 GHz
.param band=0
Vband band_drive 0 {band*vdd}
Venable enable_drive vdd 0

* input power in dBm as a staircase
* Each step rises in 1 ns and holds 19 ns, and the first holds 60 ns while the tank rings up.
Vpower power 0 pwl(0 -40 60n -40
+ 61n -30 80n -30 81n -29 100n -29 101n -28 120n -28 121n -27 140n -27
+ 141n -26 160n -26 161n -25 180n -25 181n -24 200n -24 201n -23 220n -23
+ 221n -22 240n -22 241n -21 260n -21 261n -20 280n -20 281n -19 300n -19
+ 301n -18 320n -18 321n -17 340n -17 341n -16 360n -16 361n -15 380n -15
+ 381n -14 400n -14 401n -13 420n -13 421n -12 440n -12 441n -11 460n -11
+ 461n -10 480n -10 481n -9 500n -9 501n -8 520n -8)

* balun driven at the step's power
* A differential EMF of peak V into 100 ohm gives V^2/800 W, so V = sqrt(0.8 * 10^(dBm/10)),
* half of it on each side in anti-phase.
.param frequency=2.44e9
Bsource_p emf_p 0 v = 0.5*sqrt(0.8*exp(0.2302585093*v(power)))*sin(6.283185307*{frequency}*time)
Bsource_n emf_n 0 v = -0.5*sqrt(0.8*exp(0.2302585093*v(power)))*sin(6.283185307*{frequency}*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at 2.44 GHz in the 2.4 GHz state
* Steps of 20 ps put 20 points in each period.
save power emf_p emf_n out_p out_n xdut.xcore.drain_p xdut.xcore.drain_n xdut.source_p xdut.source_n xdut.vss_chip xdut.vg1 xdut.vcas
tran 20p 520n 0 20p
let emf = v(emf_p) - v(emf_n)
let output = v(out_p) - v(out_n)
let cascode_p = v(out_p) - v(xdut.xcore.drain_p)
let cascode_n = v(out_n) - v(xdut.xcore.drain_n)
let input_p = v(xdut.xcore.drain_p) - v(xdut.source_p)
let input_n = v(xdut.xcore.drain_n) - v(xdut.source_n)
let vg1 = v(xdut.vg1) - v(xdut.vss_chip)
let vcas = v(xdut.vcas) - v(xdut.vss_chip)
wrdata sweep24.txt v(power) emf output cascode_p cascode_n input_p input_n vg1 vcas
destroy all

* sweep at 5.25 GHz in the 5.2 GHz state
* Steps of 9.5 ps put 20 points in each period.
alterparam band=1
alterparam frequency=5.25e9
reset
save power emf_p emf_n out_p out_n xdut.xcore.drain_p xdut.xcore.drain_n xdut.source_p xdut.source_n xdut.vss_chip xdut.vg1 xdut.vcas xdut.xcore.unit1_gate xdut.xcore.unit1_node_a xdut.xcore.unit1_node_b xdut.xcore.unit8_gate xdut.xcore.unit8_node_a xdut.xcore.unit8_node_b
tran 9.5p 520n 0 9.5p
let emf = v(emf_p) - v(emf_n)
let output = v(out_p) - v(out_n)
let cascode_p = v(out_p) - v(xdut.xcore.drain_p)
let cascode_n = v(out_n) - v(xdut.xcore.drain_n)
let input_p = v(xdut.xcore.drain_p) - v(xdut.source_p)
let input_n = v(xdut.xcore.drain_n) - v(xdut.source_n)
let vg1 = v(xdut.vg1) - v(xdut.vss_chip)
let vcas = v(xdut.vcas) - v(xdut.vss_chip)
let unit1_gate_drain = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_a)
let unit1_gate_source = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_b)
let unit8_gate_drain = v(xdut.xcore.unit8_gate) - v(xdut.xcore.unit8_node_a)
let unit8_gate_source = v(xdut.xcore.unit8_gate) - v(xdut.xcore.unit8_node_b)
wrdata sweep52.txt v(power) emf output cascode_p cascode_n input_p input_n vg1 vcas unit1_gate_drain unit1_gate_source unit8_gate_drain unit8_gate_source
.endc
.end
