* corduo top level

* lumped inductors outside the core
* The model bench reads these two values too.
.param degeneration_l=0.28n tank_l=2.5n tank_k=0.5 trap_l=9n trap_k=0.3

.subckt corduo rf_p rf_n out_p out_n band_sel enable iref vdd vss
* package wires
Xwire_vdd vdd vdd_chip ind_q10 l=1n
Xwire_vss vss vss_chip ind_q10 l=1n

* input match, one a side
Xmatch_p rf_p gate_p vg1 vss_chip input_match
Xmatch_n rf_n gate_n vg1 vss_chip input_match

* source degeneration
Xdegeneration_p source_p vss_chip ind_q10 l={degeneration_l}  ; 0.28 nH, sets the 50 ohm real part with the pair's fT at 4.7 mA
Xdegeneration_n source_n vss_chip ind_q10 l={degeneration_l}  ; as Xdegeneration_p

* core and tank
Xcore gate_p gate_n source_p source_n out_p out_n trap_p trap_n vcas sw_gate sw_bias trap_gate trap_bias vss_chip lna_core
Xtank out_p tap out_n tank_q10 l={tank_l} k={tank_k}

* trap inductors, beside the tank
* The pair is coupled by 0.3, not 0.5 as the tank, because the trap's common-mode resonance
* with their 3 nH took the drawn core's common-mode K to 1.00 near 13 GHz with the low-loss inductors.
Xtrap out_p trap_p out_n trap_n pair_q10 l={trap_l} k={trap_k}  ; 9 nH a side, between 8 nH (more notch, less 5.25 GHz gain) and 10 nH (the reverse)
* The centre tap carries no differential current, so its resistor damps the common mode alone.
* It keeps the common-mode K near 4.5 GHz above 1.2 with the low-loss inductors, for a 70 mV drop at 9.3 mA.
XRtap tap vdd_chip vss_chip rppd w=36.7u l=0.8u b=0               ; 7.5 ohm, K 1.24 at ff, 1.32 V, -40 C against 1.15 with 5 ohm

* band switching and bias
Xdriver band_sel enable sw_gate sw_bias trap_gate trap_bias vdd_chip vss_chip switch_driver
Xbias iref enable vg1 vcas vdd_chip vss_chip bias_mirror

* supply decoupling
* The two 1 nH wires and the decoupling resonate near 1.3 GHz, where the common-mode K was
* least. The second cmim, in series with an rppd, damps that resonance.
XCsupply vdd_chip vss_chip cap_cmim w=70u l=70u          ; 7.3 pF, holds vdd_chip at RF
XCdamp vdd_chip damp cap_cmim w=99u l=99u                ; 14.6 pF damping branch, twice XCsupply, which moved the least K off 1.3 GHz
XRdamp damp vss_chip vss_chip rppd w=22u l=0.8u b=0       ; about 12 ohm, the best K of 12 and 17 ohm at ff, 1.32 V, -40 C
.ends
