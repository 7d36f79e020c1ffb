* LNA core with the switched tank bank

.subckt lna_core gate_p gate_n source_p source_n out_p out_n trap_p trap_n vcas sw_gate sw_bias trap_gate trap_bias vss
* input pair
XM1A drain_p gate_p source_p vss sg13_lv_nmos w=320u l=0.13u ng=80 ad=60.8p as=62p pd=350.4u ps=359u   ; gm/ID 11.6 at 4.7 mA, sets the 50 ohm real part with Ls; ten times the bias replica
XM1B drain_n gate_n source_n vss sg13_lv_nmos w=320u l=0.13u ng=80 ad=60.8p as=62p pd=350.4u ps=359u   ; as XM1A

* cascodes
XM2A out_p vcas drain_p vss sg13_lv_nmos w=78u l=0.13u ng=30 ad=14.82p as=15.6p pd=89.4u ps=95.2u  ; 60 uA/um at 4.7 mA; cut from 104 um, because its drain and strips load the 5.25 GHz tank
XM2B out_n vcas drain_n vss sg13_lv_nmos w=78u l=0.13u ng=30 ad=14.82p as=15.6p pd=89.4u ps=95.2u  ; as XM2A

* switched bank, 8 units
Xunit1 out_p out_n unit1_node_a unit1_node_b unit1_gate sw_gate sw_bias vss switch_unit
Xunit2 out_p out_n unit2_node_a unit2_node_b unit2_gate sw_gate sw_bias vss switch_unit
Xunit3 out_p out_n unit3_node_a unit3_node_b unit3_gate sw_gate sw_bias vss switch_unit
Xunit4 out_p out_n unit4_node_a unit4_node_b unit4_gate sw_gate sw_bias vss switch_unit
Xunit5 out_p out_n unit5_node_a unit5_node_b unit5_gate sw_gate sw_bias vss switch_unit
Xunit6 out_p out_n unit6_node_a unit6_node_b unit6_gate sw_gate sw_bias vss switch_unit
Xunit7 out_p out_n unit7_node_a unit7_node_b unit7_gate sw_gate sw_bias vss switch_unit
Xunit8 out_p out_n unit8_node_a unit8_node_b unit8_gate sw_gate sw_bias vss switch_unit

* fixed capacitance of the 5.2 GHz state
* The closed trap is inductive at 5.25 GHz and sits in parallel with the tank, so the tank needs
* more capacitance there. A fixed cmim has no switch loss, so the units shrink by as much.
* The pair meets at the virtual ground, as a unit's caps do through their switch. Caps from the
* outputs to vss loaded the common mode and took its K under 1 near 13 GHz.
XCfixed_p out_p fixed_node cap_cmim w=10.4u l=10.4u    ; 165 fF, the 5.2 GHz state high on the schematic and low drawn, each over 16 dB of band gain
XCfixed_n out_n fixed_node cap_cmim w=10.4u l=10.4u    ; as XCfixed_p
XRfixed_p fixed_node vss vss rhigh w=0.5u l=11u b=0    ; 36 kohm, holds the middle at vss without loading the common mode
XRfixed_n fixed_node vss vss rhigh w=0.5u l=11u b=0    ; as XRfixed_p, drawn mirrored

* cross-band trap, one more row of the bank
Xtrap trap_p trap_n trap_node_a trap_node_b trap_switch_gate trap_gate trap_bias vss trap_unit

* dummy units at the ends of the bank
* Every port is tied to vss, so they carry no signal and only give the end units drawn neighbours.
Xdummy_low vss vss dummy_low_node_a dummy_low_node_b dummy_low_gate vss vss vss switch_unit
Xdummy_high vss vss dummy_high_node_a dummy_high_node_b dummy_high_gate vss vss vss switch_unit
.ends

.subckt switch_unit out_p out_n node_a node_b gate sw_gate sw_bias vss
* series capacitors
XCa out_p node_a cap_cmim w=9.65u l=9.65u        ; 143 fF, cut from 172 fF for the fixed cmim and the open trap; the 2.4 GHz state a little high, where ss, 85 C gains most
XCb out_n node_b cap_cmim w=9.65u l=9.65u        ; as XCa

* switch at the virtual ground
* Five 2.6 um fingers. Six gave the best on-state Q for each fF of node capacitance in the
* one-unit sweep, but held the extracted 5.25 GHz state 80 MHz low.
XM node_a gate node_b vss sg13_lv_nmos w=13u l=0.13u ng=5 ad=2.86p as=2.86p pd=17.8u ps=17.8u  ; Ron 50 ohm, on-state Q 15, off capacitance held to what the 5.25 GHz tank leaves

* bias resistors
XRgate sw_gate gate vss rhigh w=0.5u l=11u b=0         ; 36 kohm, 23 times the gate reactance at 2.44 GHz
* In the off state each node follows the tank through its cmim, so these resistors load the tank
* directly, and their loss holds the 5.2 GHz band-centre gain under the 23 dB that compression
* allows. In the 2.4 GHz state the nodes sit at the virtual ground and the resistors cost nothing.
* They replace a lossy trim cmim, whose capacitance held the extracted 5.25 GHz state low.
XRa sw_bias node_a vss rhigh w=0.5u l=12.2u b=0        ; 40 kohm
XRb sw_bias node_b vss rhigh w=0.5u l=12.2u b=0        ; as XRa
.ends

.subckt trap_unit trap_p trap_n node_a node_b gate trap_gate trap_bias vss
* series capacitors
* Tuned with the 9 nH trap inductors to 2.36 GHz rather than 2.44 GHz, because the cmim corners
* move the notch by 5% either way and a notch above 2.44 GHz cancels part of the tank inductance.
XCa trap_p node_a cap_cmim w=18.3u l=18.3u      ; 0.51 pF, series resonant with 9 nH at 2.36 GHz
XCb trap_n node_b cap_cmim w=18.3u l=18.3u      ; as XCa

* switch at the virtual ground
XM node_a gate node_b vss sg13_lv_nmos w=110u l=0.13u ng=20 ad=20.9p as=22.55p pd=117.6u ps=129.2u  ; Ron 6 ohm, about 1 dB of the notch against a 1 ohm switch; 5.5 um fingers keep its row short

* bias resistors
XRgate trap_gate gate vss rhigh w=0.5u l=11u b=0    ; 36 kohm, as the bank's gates
XRa trap_bias node_a vss rhigh w=0.5u l=6.1u b=0    ; 20 kohm, each node carries about 0.6 pF, so 40 kohm would be too slow
XRb trap_bias node_b vss rhigh w=0.5u l=6.1u b=0    ; as XRa
.ends
