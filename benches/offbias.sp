corduo off-state bias of the switch and trap nodes

.include ../spice/corduo.sp
.include fixture.sp

* solve with KLU
* KLU took 11% to 53% off the transient benches' runs at ss_hot with the same figures to three
* digits or better. The noise benches keep the default solver, because KLU breaks .noise.
* The transient solves to a relative tolerance of 1e-3 rather than the configuration's 1e-4. On
* wake24 at ss_cold that took 18% off the CPU time, with the wake time 98.83 ns against 98.84 ns.
.options klu reltol=1e-3

* supply and reference from a ramp
* The dc values serve the operating point, which gives the settled 5.2 GHz state.
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Iref vdd iref dc 100u pwl(0 0 10n 100u)

* balun, tone off in the settling run
* -22 dBm into 100 ohm is 71.0 mV peak of EMF, half of it a side, in anti-phase.
Vsource_p emf_p 0 dc 0 sin(0 0 5.25e9 0 0 0)
Vsource_n emf_n 0 dc 0 sin(0 0 5.25e9 0 0 180)

* power up at 5.2 GHz, 2.4 GHz at 400 ns, 5.2 GHz again at 500 ns
Vband band_drive 0 dc {vdd} pwl(0 0 10n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd})
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled 5.2 GHz state
* sw_bias is the mid-supply tap of the driver's divider, here called mid.
op
let supply = v(vdd)
let mid_final = v(xdut.sw_bias) - v(xdut.vss_chip)
let node_final = v(xdut.xcore.unit1_node_a) - v(xdut.vss_chip)
set supply_volts = "$&supply"
set mid_volts = "$&mid_final"
set node_volts = "$&node_final"
echo "offbias: settled 5.2 GHz state, mid $mid_volts V, node $node_volts V"
destroy

* settle after power-up and the change back, no tone
save xdut.vss_chip xdut.sw_bias xdut.xcore.unit1_node_a xdut.xcore.unit1_node_b xdut.xcore.unit8_node_a
tran 0.2n 900n
let mid = v(xdut.sw_bias) - v(xdut.vss_chip)
let node_a = v(xdut.xcore.unit1_node_a) - v(xdut.vss_chip)
let node_b = v(xdut.xcore.unit1_node_b) - v(xdut.vss_chip)
let node_far = v(xdut.xcore.unit8_node_a) - v(xdut.vss_chip)
let mid_final = 0*mid + $mid_volts
let node_final = 0*mid + $node_volts
wrdata settle.txt mid node_a node_b node_far mid_final node_final
destroy

* tone of -22 dBm at 5.25 GHz from the settled 2.4 GHz state, into 5.2 GHz at 50 ns
* The supply and reference hold their values, so the run starts from the 2.4 GHz state's operating
* point rather than from a supply ramp and its 100 ns of settling. The tone runs 50 ns before the
* change, because the bias filters move under it for tens of ns. Steps of 10 ps put 19 points in
* each period, so a peak is read within 1.4%.
reset
alter @Vdd[pwl] = [ 0 $supply_volts 1u $supply_volts ]
alter @Iref[pwl] = [ 0 100u 1u 100u ]
alter @Vsource_p[sin] = [ 0 35.5m 5.25e9 0 0 0 ]
alter @Vsource_n[sin] = [ 0 35.5m 5.25e9 0 0 180 ]
alter @Vband[pwl] = [ 0 0 50n 0 50.1n $supply_volts ]
save xdut.vss_chip xdut.xcore.unit1_node_a xdut.xcore.unit1_node_b xdut.xcore.unit1_gate out_p out_n
* run 200 ns past the change, the time that the band change is allowed
tran 10p 250n 0 10p
let node_a = v(xdut.xcore.unit1_node_a) - v(xdut.vss_chip)
let node_b = v(xdut.xcore.unit1_node_b) - v(xdut.vss_chip)
let gate = v(xdut.xcore.unit1_gate) - v(xdut.vss_chip)
let gate_drain = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_a)
let gate_source = v(xdut.xcore.unit1_gate) - v(xdut.xcore.unit1_node_b)
let output = v(out_p) - v(out_n)
wrdata tone.txt node_a node_b gate gate_drain gate_source output

* tone of -22 dBm at 2.44 GHz from the settled 5.2 GHz state, into 2.4 GHz at 5 ns
* The trap opens 38 to 105 ns after the change, and its figures need 50 ns of open trap, so the
* run stops at 170 ns. The 5.2 GHz state at the start is the operating point. Steps of 20 ps put
* 20 points in each period, so a peak is read within 1.2%.
* reset reads the deck again and drops every earlier alter, so the supply and reference are held again.
reset
alter @Vdd[pwl] = [ 0 $supply_volts 1u $supply_volts ]
alter @Iref[pwl] = [ 0 100u 1u 100u ]
alter @Vsource_p[sin] = [ 0 35.5m 2.44e9 0 0 0 ]
alter @Vsource_n[sin] = [ 0 35.5m 2.44e9 0 0 180 ]
alter @Vband[pwl] = [ 0 $supply_volts 5n $supply_volts 5.1n 0 ]
save xdut.vss_chip xdut.xcore.trap_node_a xdut.xcore.trap_node_b xdut.xcore.trap_switch_gate out_p out_n
tran 20p 170n 0 20p
let node_a = v(xdut.xcore.trap_node_a) - v(xdut.vss_chip)
let node_b = v(xdut.xcore.trap_node_b) - v(xdut.vss_chip)
let gate = v(xdut.xcore.trap_switch_gate) - v(xdut.vss_chip)
let gate_drain = v(xdut.xcore.trap_switch_gate) - v(xdut.xcore.trap_node_a)
let gate_source = v(xdut.xcore.trap_switch_gate) - v(xdut.xcore.trap_node_b)
let output = v(out_p) - v(out_n)
wrdata trap.txt node_a node_b gate gate_drain gate_source output
.endc
.end
