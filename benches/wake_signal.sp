corduo off switch and open trap through wake-ups under a tone

.include ../spice/corduo.sp
.include fixture.sp

* solve with KLU
* With the three blocks extracted, KLU took 15% off this run at ss_hot with the same figures.
* The transient solves to a relative tolerance of 1e-3 rather than the configuration's 1e-4. On
* wake24 at ss_cold that took 18% off the CPU time, with the wake time 98.83 ns against 98.84 ns.
.options klu reltol=1e-3

* steady supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* tone of -22 dBm at 5.25 GHz, present throughout
* -22 dBm into 100 ohm is 71.0 mV peak of EMF, half of it a side, in anti-phase.
Vsource_p emf_p 0 sin(0 35.5m 5.25e9 0 0 0)
Vsource_n emf_n 0 sin(0 35.5m 5.25e9 0 0 180)

* select 5.2 GHz throughout
Vband band_drive 0 {vdd}

* power down at the operating point, wake at 10 ns, power down again at 160 ns
* The operating point takes the dc values, so the run starts from a long power-down. The switch
* opens 28 to 84 ns after enable, and its nodes then settle to their steady swing, so 150 ns awake
* leaves at least 66 ns of open switch, over the 50 ns that the post asks. The run stops 10 ns
* after power-down, because the switch closes within 2.2 ns of it at every corner.
Venable enable_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd iref xdut.vg1 xdut.vcas xdut.sw_gate xdut.sw_bias xdut.vss_chip
save xdut.xcore.unit1_node_a xdut.xcore.unit1_node_b xdut.xcore.unit1_gate out_p out_n
* Steps of 10 ps put 19 points in each period, so a peak is read within 1.4%.
tran 10p 170n 0 10p

* record the operating point that the run starts from
let supply = v(vdd)[0]
let vg1 = v(xdut.vg1)[0]
let vcas = v(xdut.vcas)[0]
let reference = v(iref)[0]
let switch_gate = v(xdut.sw_gate)[0]
let switch_bias = v(xdut.sw_bias)[0]
print supply vg1 vcas reference switch_gate switch_bias > wake_op.txt

* switch voltages over vss_chip
let node_a = v(xdut.xcore.unit1_node_a) - v(xdut.vss_chip)
let node_b = v(xdut.xcore.unit1_node_b) - v(xdut.vss_chip)
let gate = v(xdut.xcore.unit1_gate) - v(xdut.vss_chip)
let gate_drain = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_a)
let gate_source = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_b)
let output = v(out_p) - v(out_n)
wrdata tone.txt node_a node_b gate gate_drain gate_source output

* wake into the 2.4 GHz state under -22 dBm at 2.44 GHz
* The operating point is a long power-down with 2.4 GHz selected, and enable rises at 5 ns. The
* trap opens 38 to 105 ns after enable, and its figures need 50 ns of open trap, so the run
* stops at 170 ns. Steps of 20 ps put 20 points in each period, so a peak is read within 1.2%.
set supply_volts = "$&supply"
reset
alter @Vsource_p[sin] = [ 0 35.5m 2.44e9 0 0 0 ]
alter @Vsource_n[sin] = [ 0 35.5m 2.44e9 0 0 180 ]
alter Vband dc = 0
alter @Venable[pwl] = [ 0 0 5n 0 5.1n $supply_volts ]
save vdd xdut.vg1 xdut.vcas xdut.trap_gate xdut.trap_bias xdut.vss_chip
save xdut.xcore.trap_node_a xdut.xcore.trap_node_b xdut.xcore.trap_switch_gate out_p out_n
tran 20p 170n 0 20p

* record the operating point that the run starts from
let supply = v(vdd)[0]
let vg1 = v(xdut.vg1)[0]
let vcas = v(xdut.vcas)[0]
let trap_gate = v(xdut.trap_gate)[0]
let trap_bias = v(xdut.trap_bias)[0]
print supply vg1 vcas trap_gate trap_bias > trap_op.txt

* trap voltages over vss_chip
let node_a = v(xdut.xcore.trap_node_a) - v(xdut.vss_chip)
let node_b = v(xdut.xcore.trap_node_b) - v(xdut.vss_chip)
let gate = v(xdut.xcore.trap_switch_gate) - v(xdut.vss_chip)
let gate_drain = v(xdut.xcore.trap_switch_gate) - v(xdut.xcore.trap_node_a)
let gate_source = v(xdut.xcore.trap_switch_gate) - v(xdut.xcore.trap_node_b)
let output = v(out_p) - v(out_n)
wrdata trap.txt node_a node_b gate gate_drain gate_source output
.endc
.end
