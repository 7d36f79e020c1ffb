* Switch driver

.subckt switch_driver band_sel enable sw_gate sw_bias trap_gate trap_bias vdd vss
* gate band_sel with enable, not (band_sel and enable)
* In power-down the driver holds the 2.4 GHz state with the divider cut: the switches on, their
* nodes and sw_bias at vss and sw_gate at vdd. A wake-up into the 5.2 GHz state is then the same
* change as a band change, with the nodes charged before the delayed turn-off opens the switches.
XMN0 band_bar band_sel stack vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; two in series match the 2 um pull-down of one
XMN0_enable stack enable vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XMN0
XMP0 band_bar band_sel vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; turns XMN2 and XMP6 within a nanosecond
XMP0_enable band_bar enable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XMP0

* restore the gated band select
XMN7 band_on band_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the 25 um of gate that band_sel drove
XMP7 band_on band_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; lifts XMP1's gate within 100 ps

* delay the turn-off of the switches
* Into the 5.2 GHz state the nodes must reach mid-supply before the switches open, because an
* open switch on a node near 0 V lets the tank swing forward-bias its junctions. The rhigh and
* cmim set a delay near 40 ns, five time constants of the node charging, and track the rhigh
* node resistors over the corners. XMP5 resets the delay at once, so that a change into the
* 5.2 GHz state soon after power-up or after a change into 2.4 GHz still gets the whole delay.
XRdelay band_bar slow vss rhigh w=0.5u l=19.5u b=0  ; 58 kohm, half the first 116 kohm, whose 150 ns at ss, -40 C outlasted the node charging
XCdelay slow vss cap_cmim w=25.8u l=25.8u  ; 1 pF, 0.69 RC = 40 ns at tt
XMP5 slow band_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; charges XCdelay within a few ns
XMN3 band_late slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small, its input ramps slowly
XMP3 band_late slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMN3

* drive the switch gates, not (band_on and its delayed copy)
* The gates rise at once into the 2.4 GHz state and fall after the delay into the 5.2 GHz state.
XMN1 sw_gate band_on series vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; two in series match the 4 um pull-down of one
XMN4 series band_late vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as XMN1
XMP1 sw_gate band_on vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; drives the eight gate resistors on a change into 2.4 GHz
XMP4 sw_gate band_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; holds the gates high through the delay, no speed needed

* divide the supply to mid-supply on sw_bias, or pull it to vss
* The divider drives the bank nodes itself, because a pass device from a mid-supply node has only
* half the supply as gate drive and charged the nodes over about 150 ns at ss and -40 C. The
* divider's 2.5 kohm and the 40 kohm node resistors charge the nodes with a time constant near
* 8 ns. XMP6 cuts the divider's current in the 2.4 GHz state.
XMP6 top band_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; about 200 ohm at full gate drive
XRT top sw_bias vss rhigh w=1u l=3.4u b=0  ; 5 kohm, 120 uA at tt in the 5.2 GHz state
XRL sw_bias vss vss rhigh w=1u l=3.4u b=0  ; as XRT
XMN2 sw_bias band_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; discharges the bank nodes through their 40 kohm

* request the open trap, enable and not band_sel
* The trap opens only in the 2.4 GHz state with corduo enabled. It closes at once on a change into
* the 5.2 GHz state and on power-down, with its nodes pulled to vss.
XMN8 select_bar band_sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives 4 um of gate
XMP8 select_bar band_sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice XMN8 for the weaker hole mobility
XMN9 request_bar select_bar trap_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; two in series match a 1 um pull-down
XMN9_enable trap_stack enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMN9
XMP9 request_bar select_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; cuts XMP15 and turns XMN15 on within a nanosecond
XMP9_enable request_bar enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMP9
XMN10 request request_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives 5 um of gate
XMP10 request request_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMP8

* delay the opening of the trap
* The trap nodes must reach mid-supply before the trap opens, because the open nodes follow the
* output and a node near 0 V would forward-bias its junctions. XMP11 resets the delay at once.
* XCtrap_delay hangs from vdd, so that trap_slow follows a supply ramp and a power-up into the
* 2.4 GHz state gets the whole delay too.
XRtrap_delay request_bar trap_slow vss rhigh w=0.5u l=19.5u b=0  ; 58 kohm, as XRdelay, so the delay tracks the rhigh node resistors
XCtrap_delay trap_slow vdd cap_cmim w=29u l=29u  ; 1.25 pF, opens 55 ns after the request at tt and 92 ns at ss, -40 C, about four node time constants
XMP11 trap_slow request vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; charges XCtrap_delay within a few ns
XMN12 trap_late trap_slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small, its input ramps slowly
XMP12 trap_late trap_slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMN12

* drive the trap gate, not (request and its delayed copy)
* The gate rises at once on a change into the 5.2 GHz state or power-down, and falls after the delay.
XMN13 trap_gate request trap_series vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one 36 kohm gate resistor, no speed needed
XMN14 trap_series trap_late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMN13
XMP13 trap_gate request vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; closes the trap within 0.4 ns, its 36 kohm sets the rest
XMP14 trap_gate trap_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; holds the gate high through the delay

* divide the supply to mid-supply on trap_bias, or pull it to vss
* A divider of its own, cut by XMP15 whenever the trap is closed, so that the two dividers never
* conduct together and neither drives the other's nodes through a pass device.
XMP15 trap_top request_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; about 200 ohm, as XMP6
XRT_trap trap_top trap_bias vss rhigh w=1u l=3.4u b=0  ; 5 kohm, as XRT, 2.5 kohm beside the 20 kohm node resistors
XRL_trap trap_bias vss vss rhigh w=1u l=3.4u b=0  ; as XRT_trap
XMN15 trap_bias request_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; discharges the trap nodes through their 20 kohm, as XMN2
.ends
