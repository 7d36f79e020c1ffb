* Bias mirror

.subckt bias_mirror iref vg1 vcas vdd vss
* set vg1 from a replica of M1
* The drain sits 0.24 V below the gate, near M1's 0.29 V drain: at l=0.13u a plain diode
* at 0.55 V carries about 15% more per um than M1, and the core would run 15% low.
XMreplica1 drain_replica1 iref vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; two of M1's 4 um fingers, 100 uA at 12.5 uA/um
XRshift iref drain_replica1 vss rppd w=1u l=9.1u b=0 ; 2.4 kohm, 0.24 V drain shift

* filter the gate to vg1
XRfilter iref vg1 vss rppd w=1u l=10u b=0          ; 2.6 kohm
XCfilter filter vss cap_cmim w=36u l=36u           ; 1.9 pF, 32 MHz pole, 20 MHz with both M1 gates, settles in 50 ns
* The two Lg2 currents cancel at vg1 in differential mode and add in common mode, so a resistor in
* series with the filter cap damps the common mode alone. Without it the common-mode K fell below 1.
XRfilter_damp vg1 filter vss rppd w=2.3u l=0.8u b=0  ; 120 ohm, the best common-mode K of 60 to 185 ohm at ff, 1.32 V, -40 C

* copy the reference into a pmos mirror
* The copy's drain drops 0.3 V in an rppd, so its Vds sits near the replica's.
XMcopy drain_copy iref vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one of XMreplica1's fingers, 50 uA
XRcopy pgate drain_copy vss rppd w=1u l=23u b=0    ; 6 kohm, 0.3 V drain shift
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; 0.5 uA/um, weak inversion
XMpsource vcas pgate vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20 ad=38p as=41p pd=207.6u ps=228.2u ; twice XMpdiode, 100 uA, saturated above 0.15 V

* stack a replica of M2 on the drain segment
XMreplica2 vcas vcas drain_replica2 vss sg13_lv_nmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u ; one of M2's 40 fingers, 100 uA at 38 uA/um
XRdrain drain_replica2 vss vss rppd w=1u l=9.3u b=0 ; 2.45 kohm, 0.27 V; M2's lower Vgs at high Vds adds 0.02 V
XCcascode cascode_damp vss cap_cmim w=33u l=33u    ; 1.6 pF, holds the cascode gates, settles in 70 ns
XRcascode_damp vcas cascode_damp vss rppd w=9.25u l=0.8u b=0  ; 30 ohm, common-mode damping as at vg1
.ends
