* Bias mirror

.subckt bias_mirror iref enable vg1 vcas vdd vss
* invert enable
XMenable_n enable_bar enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; drives four small gates
XMenable_p enable_bar enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMenable_n

* connect the copies' gates to the reference when enabled
* The gates carry no DC current, so the pass gate costs no headroom and adds no mirror error.
* In power-down the copies' gates sit at vss, so the copies sink nothing while iref keeps its diode.
XMpass_n copy_gate enable iref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; with XMpass_p, charges the 0.9 pF of the copies' gates in a few ns
XMpass_p copy_gate enable_bar iref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; passes the 0.5 to 0.7 V gate level that the nmos passes weakly at ss
XMcopy_off copy_gate enable_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; holds the copies off against the pass gate's leakage

* take the reference into long nmos mirrors
* Each copy's drain sits at the pmos diode, which moves with the supply. At l=4u the copies
* move by about 6% from ss, 1.08 V to ff, 1.32 V, against 9% at l=2u.
XMreference iref iref vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u   ; 100 uA, 80 um2 so that threshold spread stays near 0.4 mV
XMsink pgate copy_gate vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u        ; as XMreference, 100 uA
XMsink_cascode pgate_cascode copy_gate vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; half of XMreference, 50 uA for the vcas branch

* copy the reference into the replica stack
* The units are 1 um long, not longer, so that the 100 uA of XMsink slews their gates within
* about 20 ns of power-up. At l=2u the gates took over 150 ns and the bandswitch fit suffered.
* The pmos units here and in the vcas feed are single 50 um fingers, because Magic extracts each
* finger as a device that every bench then simulates. With 5 um fingers these mirrors held 230 of
* them, and with 25 um fingers the extracted mirror still took a third more device evaluation than
* its schematic in a transient. The wide fingers lower pgate, so the nine feed units carry 4.47 times
* the diode's current rather than 4.5, and the core current is 3.6% below that of 5 um fingers.
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=100u l=1u ng=2 ad=19p as=34p pd=100.76u ps=201.36u  ; two 50 uA units
XMfeed1 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; one unit, 50 uA
XMfeed2 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed3 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed4 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed5 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed6 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed7 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed8 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; as XMfeed1
XMfeed9 top pgate vdd vdd sg13_lv_pmos w=50u l=1u ng=1 ad=17p as=17p pd=100.68u ps=100.68u       ; one unit, nine give 450 uA, a tenth of one core side

* replica of one core side at a tenth of its width
* M1's copy sits under a copy of M2 with its gate at vcas, so it sees M1's drain voltage at every
* corner and vcas no longer sets the core current. It is four devices, because the kit draws one
* length error for each device whatever its area, and four draws halve that error.
XMreplica1a drain_replica top vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; two of M1's 4 um fingers
XMreplica1b drain_replica top vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as XMreplica1a
XMreplica1c drain_replica top vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as XMreplica1a
XMreplica1d drain_replica top vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; as XMreplica1a, 32 um at M1's 14 uA/um
XMreplica_cascode top vcas drain_replica vss sg13_lv_nmos w=7.8u l=0.13u ng=3 ad=1.872p as=1.872p pd=11.84u ps=11.84u ; three of M2's 2.6 um fingers, M2's 60 uA/um

* filter the gate to vg1
XRfilter top vg1 vss rppd w=1u l=10u b=0           ; 2.6 kohm
XCfilter filter vss cap_cmim w=36u l=36u           ; 1.9 pF, 32 MHz pole, 20 MHz with both M1 gates, settles in 50 ns
* The two Lg2 currents cancel at vg1 in differential mode and add in common mode, so a resistor in
* series with the filter cap damps the common mode alone. Without it the common-mode K fell below 1.
XRfilter_damp vg1 filter vss rppd w=2.3u l=0.8u b=0  ; 120 ohm, the best common-mode K of 60 to 185 ohm at ff, 1.32 V, -40 C

* feed the vcas branch from a weak-inversion pmos
* At ss, 1.08 V this pmos has about 0.11 V across it, so it runs far into weak inversion, where
* its saturation voltage is least. It has its own diode, because the replica stack's pmos
* units run denser.
XMpdiode_cascode pgate_cascode pgate_cascode vdd vdd sg13_lv_pmos w=200u l=0.5u ng=4 ad=38p as=53p pd=201.52u ps=302.12u ; 50 uA at 0.25 uA/um
XMfeed_cascode vcas pgate_cascode vdd vdd sg13_lv_pmos w=400u l=0.5u ng=8 ad=76p as=91p pd=403.04u ps=503.64u ; twice XMpdiode_cascode, 100 uA

* stack a replica of M2 on the drain segment
XMreplica2 vcas vcas drain_replica2 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u ; 100 uA at M2's 59 uA/um, so M1 keeps 0.21 V across it at ss, 1.08 V, 85 C
XRdrain drain_replica2 vss vss rppd w=1u l=9.3u b=0 ; 2.45 kohm, 0.27 V; M2's lower Vgs at high Vds adds 0.02 V
XCcascode cascode_damp vss cap_cmim w=33u l=33u    ; 1.6 pF, holds the cascode gates, settles in 70 ns
XRcascode_damp vcas cascode_damp vss rppd w=9.25u l=0.8u b=0  ; 30 ohm, common-mode damping as at vg1

* power down the pmos mirrors and the core's gates
* Each device sits beside a bias node, never in series with a bias current, so the on state keeps
* its headroom. Off, each leaks under 10 nA at ff, 85 C into nodes fed with 50 uA or more.
XMpgate_off pgate enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; charges the 4.4 pF of the feed gates to vdd in about 20 ns
XMpgate_cascode_off pgate_cascode enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XMpgate_off, 2.4 pF
XMtop_off top enable_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls vg1 to vss through the filter, so the input pair is off
XMvcas_off vcas enable_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls the cascode gates to vss
.ends
