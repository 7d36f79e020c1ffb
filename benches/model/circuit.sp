corduo operating point and band-centre gains on the transistors

.include header.spice
.include cells.spice
.include corduo.sp
.include fixture.sp
.options reltol=1e-4

* read the lumped inductors of the top level
Bdegeneration degeneration_probe 0 v = degeneration_l
Btank tank_probe 0 v = tank_l
Btrap trap_probe 0 v = trap_l

* supply, reference, balun and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc 0
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* quiescent point of one core side, 2.4 GHz state
op
let out_quiescent = v(out_p) - v(xdut.source_p)
let gate_source = v(xdut.gate_p) - v(xdut.source_p)
let supply_current = -i(Vdd)
let reference_voltage = v(iref)
let degeneration_l = v(degeneration_probe)
let tank_l = v(tank_probe)
let trap_l = v(trap_probe)
print out_quiescent gate_source supply_current reference_voltage degeneration_l tank_l trap_l > quiescent.txt
let supply = v(vdd)
set supply_volts = "$&supply"
destroy

* gains in both states, and the output swing against the gate-source swing in the 2.4 GHz state
save out_p out_n rf_p rf_n emf_p emf_n xdut.gate_p xdut.source_p
ac lin 241 1e9 7e9
wrdata ac_low.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
wrdata swing_low.txt v(out_p) v(xdut.gate_p) v(xdut.source_p)
destroy
save out_p out_n rf_p rf_n emf_p emf_n
alter Vband dc = $supply_volts
ac lin 241 1e9 7e9
wrdata ac_high.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
.endc
.end
