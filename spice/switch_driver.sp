* Switch driver

.subckt switch_driver band_sel sw_gate sw_bias vdd vss
* invert band_sel onto the switch gates
XMN1 sw_gate band_sel vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; loads are the rhigh gate resistors and XMP2
XMP1 sw_gate band_sel vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; drives the eight gate resistors and the gates of the sw_bias inverter

* divide the supply to mid-supply
XRT vdd mid vss rhigh w=1u l=75u b=0  ; 111 kohm, 5.4 uA at tt and under 10 uA at ff, 1.32 V, 85 C
XRL mid vss vss rhigh w=1u l=75u b=0  ; as XRT

* hold mid-supply
* The bank's 200 kohm node resistors draw their charge over about 40 ns, so 7.5 pF holds mid
* within a few percent while the divider catches up.
XCmid1 mid vss cap_cmim w=50u l=50u  ; 3.75 pF
XCmid2 mid vss cap_cmim w=50u l=50u  ; as XCmid1

* bias the bank nodes, 0 or mid-supply
XMN2 sw_bias sw_gate vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  ; full gate drive into the 12.5 kohm bank load
* XMP2 sees only half the supply as gate drive, near threshold at ss and -40 C. Its n-well sits at
* mid, so it has no body effect, and its load is the slow bank nodes alone.
XMP2 sw_bias sw_gate mid mid sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=8.6p pd=43.04u ps=50.76u  ; 5 um fingers, a few hundred ohm against the 12.5 kohm bank load
.ends
