* Dual-tuned input match, one side

.subckt input_match rf gate vg1 vss
* package wire and pad
* The kit's bondpad model carries no capacitance, so the 80 um pad is an estimated 50 fF:
* 21 fF of plate over the substrate and the rest for its lead-in.
Xwire rf pad ind_q10 l=1n                        ; 1 nH bond wire
Cpad pad vss 50f                                 ; estimated pad load, not a device

* series resonance with the gate
* The network is the dual-band match of Danson, Plett and Tait, "Using MEMS Capacitive Switches
* in Tunable RF Amplifiers", Section 3.1, with the series and shunt branches fixed.
Xlg1 pad series ind_q10 l=1.9n                   ; with Cg, tunes the 2.44 GHz match high, so the upper band edge holds at ss, 85 C
XCg series gate cap_cmim w=17.85u l=17.85u       ; 480 fF, also the DC block

* shunt resonance and gate bias
Xlg2 gate vg1 ind_q10 l=3.67n                    ; second resonance for 5.25 GHz, brings vg1 with no bias resistor
.ends
