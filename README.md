# corduo

corduo is a band-switched low-noise amplifier for the 2.4 GHz and 5.2 GHz WLAN bands on IHP SG13G2, with sg13_lv devices at 1.2 V. It is a differential cascode with inductive source degeneration and one tuned tank. A bank of cap_cmim capacitors, switched by sg13_lv NMOS devices, moves the tank between the two bands, so only the selected band is amplified and a strong signal in the other band sees no gain. In the 5.2 GHz state a series trap across the outputs, a 9 nH coupled inductor pair in series with a cmim pair switched at its virtual ground, is closed and tuned near 2.36 GHz, so the 2.4 GHz band is notched there as well as left untuned. In the 2.4 GHz state the trap is open and its nodes sit at half the supply. An enable input powers it down to under a microamp and wakes it in under 100 ns. The input match is dual-tuned and fixed at 100 ohm differential, after the dual-band LNA of Danson, Plett and Tait, "Using MEMS Capacitive Switches in Tunable RF Amplifiers", Section 3.1. Its three blocks of transistors, the core (input pair, cascodes and switch bank), the bias mirror and the switch driver, are drawn, DRC and LVS clean, and every figure below is simulated with all three extracted.

```
              corduo
 rf_p --wire--pad--Lg1--Cg--+----------- M1A gate        vdd --wire-- vdd_chip --7.5 ohm-- tank centre tap
                            Lg2 to vg1                                       |                  |
 rf_n --wire--pad--Lg1--Cg--+----------- M1B gate                  out_p ---tank half      tank half--- out_n
                                                                     |                                |
                                                                   out_p --Lt--+    trap    +--Lt-- out_n   (9 nH pair, coupled)
                                                                         trap_p --Ct--switch--Ct-- trap_n
   lna_core (drawn): M1A/M1B with Ls to vss_chip, cascodes M2A/M2B at vcas, eight switch units, a fixed cmim pair, the trap row
 band_sel, enable --> switch_driver (drawn) --> sw_gate (not band_sel, turn-off delayed), sw_bias (0 V or half the supply)
                                           --> trap_gate (closed unless enabled in 2.4 GHz, opened late), trap_bias (0 V or half the supply)
 iref, enable ------> bias_mirror (drawn) ----> vg1 (replica of one core side at a tenth), vcas (replica of M2 over an rppd)
 enable low: copies cut from iref, vg1 and vcas at vss, driver held in the 2.4 GHz state with its dividers cut and the trap closed
 vss --wire-- vss_chip, with damped decoupling to vdd_chip
```

## Results

The figures below are from `signoff run signoff/corduo.toml` in `.ci/run` on a clean clone of commit ddabcc0 with an empty HOME, with all three drawn blocks, `lna_core`, `bias_mirror` and `switch_driver`, extracted (capacitance only), `input_match` as its schematic of lumped parts, inductors as lumped Q-10 models and estimated pad loads. The typical column is the tt corner (1.2 V, 27 C), the worst column names the corner that gave it, and the margin is the worst figure's distance from the specification's limit. signoff's own tables for this configuration label every figure "schematic", which is not the view that was simulated (see `signoff/pending`). The model's rows come from the model and model_wake benches of that run, which fit the model to the extracted blocks at each corner. In that run all four configurations end SIGNOFF PASS, all seven planted faults are caught, and `.ci/run` took 1459 s (24.3 minutes, 9304 s of CPU) on 8 cores, with pytest's 412 tests beside the sign-off.

| figure | limit | typical | worst | worst corner | margin |
|---|---|---|---|---|---|
| gain, 2.40 to 2.48 GHz | at least 16 dB | 20.59 dB | 17.58 dB | ss_hot | 1.58 dB |
| gain, 5.15 to 5.35 GHz | at least 14 dB | 18.58 dB | 16.60 dB | ss_hot | 2.60 dB |
| noise figure, 2.4 GHz band | at most 5.0 dB | 2.66 dB | 3.50 dB | ff_hot | 1.50 dB |
| noise figure, 5.2 GHz band | at most 5.0 dB | 2.33 dB | 2.88 dB | ss_hot | 2.12 dB |
| isolation, 2.4 GHz state | at least 10 dB | 26.06 dB | 23.57 dB | ff_hot | 13.57 dB |
| isolation, 5.2 GHz state | at least 10 dB | 21.08 dB | 18.31 dB | ss_hot | 8.31 dB |
| S11, 2.4 GHz band | at most -6 dB | -15.61 dB | -13.49 dB | ss_cold | 7.49 dB |
| S11, 5.2 GHz band | at most -6 dB | -15.80 dB | -11.88 dB | ff_hot | 5.88 dB |
| supply power | at most 14 mW | 11.87 mW | | tt only | 15% |
| bandswitch margin (function) | at least 0 dB | 4.86 dB | 2.10 dB | ss_hot | 2.10 dB |
| least Rollett K | at least 1 | 1.31 | 1.22 | ff_cold | 22% |
| largest delta | at most 1 | 0.996 | 0.996 | every corner | |
| ring-down drop | at least 0 dB | 60 dB | 60 dB | every corner | |
| unsettled ring-down responses | 0 | 0 | 0 | every corner | |
| 2.4 GHz gain, 12 mismatch samples | at least 16 dB | | 20.43 dB | tt | 4.43 dB |
| 5.2 GHz gain, 12 mismatch samples | at least 14 dB | | 18.46 dB | tt | 4.46 dB |
| input P1dB at 2.44 GHz, model | at least -22 dBm | -15.50 dBm | -16.62 dBm | ss_cold | 5.38 dB |
| model against transistors, band-centre gain | at most 1 dB | 0.23 dB | 0.23 dB | tt | 0.77 dB |

The project adds rows of its own, held at every corner unless the table says otherwise.

| figure | limit | typical | worst | worst corner |
|---|---|---|---|---|
| 2.4 GHz gain, 12 mismatch samples at ss_hot and ff_hot | at least 16 dB | | 17.47 dB | ss_hot |
| 5.2 GHz gain, 12 mismatch samples at ss_hot and ff_hot | at least 14 dB | | 16.51 dB | ss_hot |
| settling of power-up, to within 0.5 dB | at most 200 ns | 73 ns | 103 ns | ss_cold |
| settling of a change into 5.2 GHz | at most 200 ns | 48 ns | 80 ns | ss_cold |
| settling of a change into 2.4 GHz, with the trap's delay | at most 200 ns | 62 ns | 100 ns | ss_cold |
| sw_bias settling after power-up, to within 5% | at most 200 ns | 50 ns | 79 ns | ss_cold |
| switch-node settling after power-up | at most 200 ns | 56 ns | 85 ns | ss_cold |
| sw_bias settling after a change into 5.2 GHz | at most 200 ns | 49 ns | 49 ns | tt |
| switch-node settling after a change into 5.2 GHz | at most 200 ns | 57 ns | 94 ns | ss_cold |
| least switch-node voltage under -22 dBm at 5.25 GHz | at least 0 V | 0.234 V | 0.196 V | ff_hot |
| largest voltage across the off switch's oxide, same tone | at most 1.32 V | 0.863 V | 0.971 V | ff_cold |
| least trap-node voltage after a change into 2.4 GHz under -22 dBm at 2.44 GHz | at least 0 V | 0.103 V | 0.103 V | tt |
| largest voltage across the open trap switch's oxide, same change | at most 1.32 V | 0.974 V | 1.058 V | ff_cold |
| least trap-node bias less its swing under -22 dBm at 5.25 GHz, 2.4 GHz state, from ac24 | at least 0 V | 0.482 V | 0.422 V | ss_cold |
| switch driver static current | at most 0.15 mA | 0.113 mA | | tt only |
| model's fit to the transistor blocks | at most 5% | 2.30% | 3.10% | ss_cold |
| model's wake-up into the 2.4 GHz state against the transistors' | at most 1% | 0.10% | 0.13% | ff_cold |
| standby current into vdd, enable low, at 1.08, 1.2 and 1.32 V | at most 10 uA | 0.031 uA at 1.2 V | 0.70 uA | ff_hot, 1.32 V |
| wake-up into the 2.4 GHz state, to within 0.5 dB | at most 200 ns | 83 ns | 99 ns | ss_cold |
| wake-up into the 5.2 GHz state, to within 0.5 dB | at most 200 ns | 81 ns | 90 ns | ss_cold |
| gain in power-down at 2.44 and 5.25 GHz, either band_sel | at most -10 dB | -47.5 dB | -46.0 dB | ff_cold |
| least switch-node voltage while waking into 5.2 GHz under -22 dBm at 5.25 GHz | at least 0 V | 0.255 V | 0.205 V | ss_cold |
| largest voltage across the off switch's oxide, same wake-up | at most 1.32 V | 0.888 V | 1.008 V | ff_cold |
| least trap-node voltage while waking into 2.4 GHz under -22 dBm at 2.44 GHz | at least 0 V | 0.097 V | 0.097 V | tt |
| largest voltage across the open trap switch's oxide, same wake-up | at most 1.32 V | 0.978 V | 1.071 V | ff_cold |

`signoff run signoff/lna_core.toml` in the same run judges `core_gain_2g4` on the drawn core with the other blocks as schematics (labelled layout there): CORE_TT dB at tt and CORE_SS dB at ss_hot, the same figures as gain_2g4 above, because the drawn mirror and driver carry only DC into ac24. The least 2.4 GHz gain rose from 16.93 dB to CORE_SS dB with the trap, because the retuned bank moved part of the 2.4 GHz state's capacitance into the fixed cmim pair, which has no switch loss (design notes, "Open trap pulled the 2.4 GHz state low").

Against the CI run on commit 151000d, before the trap, the worst figure of every row holds or improves except these, each still within its limit. nf_5g2 reads 2.88 dB at ss_hot against 2.83 dB, the closed trap's own loss at 5.25 GHz, and three recorded attempts moved it by under 0.01 dB (design notes, "The trap's cost in 5.2 GHz noise"). The 2.4 GHz state's settling and wake-up now include the trap's delay, which lets its nodes reach half the supply before it opens: settle_to_2g4 100 ns against 32 ns, settle_powerup 103 ns against 91 ns and wake_2g4 99 ns against 93 ns, all at ss_cold. The least Rollett K is 1.22 at ff_cold against 1.26, from the trap's common-mode resonance near 13 GHz (design notes). The model's P1dB reads -16.62 dBm at ss_cold against -16.06 dBm, the standby current 0.70 uA at ff_hot and 1.32 V against 0.61 uA, with the driver's trap logic and the trap row added (the leakage was not split by device), and the 5.2 GHz gain 16.60 dB against 20.46 dB at worst, the price of the notch, with 2.60 dB over its limit.

The stretch goals are printed and gate nothing. The noise figure at 2.44 GHz at tt is NF24TT dB against the 3.5 dB goal, and the 2.4 GHz state's isolation is ISO24W dB at worst against 15 dB. The 5.2 GHz state's isolation meets its 15 dB goal with the trap, at ISO5W dB at worst (ss_hot) and ISO5TT dB at tt, against 13.40 dB and 14.02 dB before it. A single Q-10 tank at 5.25 GHz falls only 18 to 19 dB at 2.44 GHz, and the degenerated input stage delivers 4.2 to 4.8 dB more current there, so no sizing of the tank alone reached 15 dB (isolation record on commit 0cf7d9e, design notes). The closed trap, series resonant near 2.36 GHz, shorts the outputs across the 2.4 GHz band, and it stays near the band at both cmim corners (design notes, "Trap at the cap corners"). The input P1dB row is judged on the Verilog-A model, fitted at each corner to the extracted blocks. The transistor record `make p1db-record` (run on commit ba5d225, before the mirror and driver were drawn) gives -14.95 dBm at tt and -15.59 dBm at ff_hot, 0.20 dB and 0.27 dB under the model of that commit, and the design notes give the record. `signoff/pending` holds one row on the tool and one planted slip that signoff does not count as caught. The ring-down drop reads 60 dB wherever the response falls under its floor of 1e-3 of the first peak. At the four crossings of process against passives every binding row holds too, with the three blocks drawn (`make crossings` on commit 3acb226, doc/crossings.rst).

## Ports

| port | direction | description |
|---|---|---|
| rf_p, rf_n | input | RF input at the package pins, 100 ohm differential, AC coupled inside |
| out_p, out_n | output | tank nodes on chip, wired straight to the mixer input (150 fF and 2 kohm a side), DC near vdd; the trap's inductors hang from them inside |
| band_sel | input | CMOS level, 0 selects 2.4 GHz and 1 selects 5.2 GHz |
| enable | input | CMOS level, 1 amplifies and 0 powers down |
| iref | input | 100 uA reference current into the bias mirror, drawn from vdd, and it may stop in power-down (see Power-down) |
| vdd | supply | 1.08 V to 1.32 V at the package pin |
| vss | ground | package ground |

The bond wires of the RF inputs, supply and ground are inside `corduo`, so you connect benches to package pins. The pad capacitance is an estimate of 50 fF a side, because the kit's bondpad model has none. No ESD device is modelled.

## Blocks

| block | file | contents | view in sign-off |
|---|---|---|---|
| `lna_core` | spice/lna_core.sp | input pair, cascodes, eight differential switch units with their rhigh gate and node resistors, a fixed cmim pair for the 5.2 GHz state, the trap row (its cmim pair, its switch at the virtual ground and its rhigh resistors), a dummy unit at each end of the bank | drawn by layout/lna_core.py, extracted |
| `switch_driver` | spice/switch_driver.sp | band_sel gated by enable, a delayed turn-off of the switch gates, and a switched mid-supply rhigh divider onto sw_bias; the trap's own logic, which closes it at once and opens it after a delay of its own, and a second divider onto trap_bias, cut by its own PMOS while the trap is closed | drawn by layout/switch_driver.py, extracted |
| `bias_mirror` | spice/bias_mirror.sp | long NMOS and PMOS mirrors of iref, a cascoded replica of one core side at a tenth of its width for vg1, a weak-inversion feed and replica of M2 over an rppd for vcas, filter caps with common-mode damping, and the power-down devices beside each bias node | drawn by layout/bias_mirror.py, extracted |
| `input_match` | spice/input_match.sp | bond wire, pad, series Lg1 and Cg, shunt Lg2 to vg1, one side | schematic |
| `ind_q10`, `tank_q10`, `pair_q10` | spice/ind_q10.sp | lumped inductor with Q of 10 at both band centres, its low-loss variant, the coupled tank and the trap's coupled pair | model |
| `corduo` | spice/corduo.sp | top level: tank, the trap's inductor pair, degeneration, package wires, supply decoupling | schematic |

Every device is sized from gm/ID tables that `scripts/gmid.py` builds from ngspice sweeps of the kit's sg13_lv devices (`make gmid` writes them into build/gmid). The reason for each size is beside the device.

In the 5.2 GHz state the switches are off and their nodes sit at half the supply, which keeps the node junctions reverse biased under the tank's swing. On a change into that state the driver charges the nodes first and opens the switches about 40 ns later, so a strong 5.2 GHz signal cannot pull a node below vss. The trap works the other way round. Its switch is closed in the 5.2 GHz state and in power-down, with its nodes at vss, and open only in the 2.4 GHz state with corduo enabled. On a change into 2.4 GHz, or a wake-up into it, the driver's second divider charges the trap nodes to half the supply through 20 kohm first, and the trap opens after a delay of its own, so a -22 dBm signal at 2.44 GHz cannot pull an open trap node below vss. On a change into 5.2 GHz or on power-down the trap closes at once. Each unit's nodes and gate are named at the core level (`unit1_node_a`, `unit1_node_b`, `unit1_gate` and so on, and `trap_node_a`, `trap_node_b`, `trap_switch_gate`) in the schematic and in the layout, so you probe the same net in either view.

## Power-down

Set enable low to power corduo down between frames. The 100 uA reference may keep running or stop in power-down. A running reference goes to vss through the IP's own reference diode, and a stopped one that you start no later than enable added 0.26 to 2.00 ns to the wake-up in the record below. In power-down the bias mirror cuts the gates of its copies from iref and holds them at vss, pulls its PMOS mirror gates to vdd, and pulls vg1 and vcas to vss, so the core carries no current. The switch driver holds the 2.4 GHz state with its dividers cut, the switches on and their nodes at vss, and the trap closed with its nodes at vss. No power-down device sits in series with a bias current, so the on state keeps every figure it had. The operating point record (`signoff sim records/corduo_records.toml operating_point --corner ss_hot --samples 0 --schematic`) gives M1 0.21484 V across it against a saturation voltage of 0.18746 V, the same before and after the power-down was added.

You may change band_sel while corduo is powered down. When enable rises, the driver takes the selected state in the same order as a band change, so a wake-up into 5.2 GHz charges the switch nodes before the switches open, and a -22 dBm signal at 5.25 GHz may be present throughout.

| figure | limit | typical | worst | worst corner | run |
|---|---|---|---|---|---|
| standby current into vdd, iref fed beside it | at most 10 uA | 0.031 uA at 1.2 V | 0.70 uA | ff_hot, 1.32 V | standby |
| wake-up into the 2.4 GHz state, enable rising to within 0.5 dB of the settled gain, the trap opened late | at most 200 ns | 83 ns | 99 ns | ss_cold | wake24 |
| wake-up into the 5.2 GHz state | at most 200 ns | 81 ns | 90 ns | ss_cold | wake52 |
| gain in power-down at 2.44 and 5.25 GHz, either band_sel | at most -10 dB | -47.5 dB | -46.0 dB | ff_cold | offgain |
| S11 in power-down, 2.40 to 2.48 GHz | | -3.9 dB | -3.0 dB | ff_cold | offgain |
| S11 in power-down, 5.15 to 5.35 GHz | | -0.92 dB | -0.92 dB | every corner | offgain |

Each figure is from the same CI run as the results above, with the three blocks extracted, and with the reference running through power-down. The standby figure is the largest of an operating point with enable low and of transients 2 us after a supply ramp and 2 us after entry from the 5.2 GHz state, at 1.08, 1.2 and 1.32 V. The bench refuses a run whose three readings differ by more than 10% and more than 10 nA, because the transient's supply current wanders by a few nA from step to step (design notes). In power-down the input is not matched, and the 5.2 GHz band reflects nearly all of its power.

The wake-up record with the reference stopped starts from an operating point with enable low and iref at 0, and steps iref from 0 to 100 uA together with enable at 10 ns, through an ideal source with a 1 ns edge (records/wake_reference.sp). Its post times the 2.4 GHz gain with the same settling function as wake24, and gives the supply current at that operating point, where the supply feeds nothing but corduo. `make wake-reference-record` runs it at every corner outside CI, with wake24 beside it, into build/records/wake_reference.txt.

| corner | wake-up, reference stopped | wake-up, reference running (wake24) | difference | supply current in power-down, reference stopped, at the corner's supply |
|---|---|---|---|---|
| tt | 82.03 ns | 80.24 ns | +1.79 ns | 0.02754 uA at 1.2 V |
| ss_hot | 77.38 ns | 75.58 ns | +1.80 ns | 0.05868 uA at 1.08 V |
| ss_cold | 99.33 ns | 99.07 ns | +0.26 ns | 0.0009 uA at 1.08 V |
| ff_cold | 74.49 ns | 72.56 ns | +1.93 ns | 0.0427 uA at 1.32 V |
| ff_hot | 61.49 ns | 59.49 ns | +2.00 ns | 0.5864 uA at 1.08 V |

These runs are `make wake-reference-record` on a2f43c6, on the first cut of the cross-band trap, with lna_core and switch_driver simulated from their schematics and bias_mirror extracted (the two configurations given to it through WAKE_REFERENCE_RECORDS and WAKE_REFERENCE_SIGNOFF were records/corduo_records.toml and signoff/corduo.toml without the layout keys of those two blocks). That is why their wake24 figures differ from the CI run's above. The record covers a reference that starts with enable. No run covers one that starts later than enable, so start it no later. The supply current with the reference stopped comes from the operating point alone, not from the standby bench's transients and three supplies.

## Drawn blocks

Three blocks are drawn, each by a short gdstk script under layout/ that places the kit's PCells one at a time and draws the wiring. They share only the PCell loading and a few drawing helpers in `layout/kit.py`. Each block has a configuration of its own in signoff/, of kind analog, that checks its drawing with the kit's KLayout DRC deck and with Magic and Netgen for LVS, and judges one locked row with that block extracted and the other blocks as schematics. `signoff/corduo.toml` gives all three their layout keys, so every row of the specification and every project row runs with the three blocks extracted, with capacitance only.

| lna_core | bias_mirror | switch_driver |
|---|---|---|
| ![lna_core layout](doc/lna_core_layout.png) | ![bias_mirror layout](doc/bias_mirror_layout.png) | ![switch_driver layout](doc/switch_driver_layout.png) |

| block | size | extracted transistors | wiring | locked row, least corner | planted layout slip |
|---|---|---|---|---|---|
| lna_core | 96 um by 259.2 um | 290 | 515.4 fF | core_gain_2g4, 17.58 dB at ss_hot | riser_without_vias.patch, caught by LVS |
| bias_mirror | 75.2 um by 127.9 um | 57, 8 of them dummies | 495.9 fF | bias_gain_2g4, 17.17 dB at ff_hot | |
| switch_driver | 118.2 um by 31.8 um | 41 | 159.8 fF | driver_gain_5g2, 16.17 dB at ff_hot | divider_head_without_via.patch, caught by LVS |

Each of the three configurations ends SIGNOFF PASS in `.ci/run` on a clean clone of commit ddabcc0, with no DRC violation and LVS matched. The figures are from its pex and spec checks.

`layout/lna_core.py` draws `lna_core` with gdstk from the kit's PCells, placed one at a time. The core is 96 um by 259.2 um, mirrored about one vertical axis. The bank is one column of eleven rows, a dummy unit at each end and the eight units between, each row with its cmim pair, the switch on the axis, the rhigh resistors and a substrate tap, and the trap row above the upper dummy, drawn like a unit with its 18.3 um cmim pair and its 110 um switch in 20 fingers of 5.5 um, so that the row stays as short as a unit's. The fixed cmim pair of the 5.2 GHz state sits beside the first unit, its bottom plates joined across the axis to a node held at vss through two rhigh. The input pair and cascodes sit below the bank, each pair side by side across the axis with dummy poly at its ends, and a TopMetal1 riser on each side carries the cascode drains up to a TopMetal2 column over the bank's plates. Every port is labelled on metal in the top cell.

The schematic had estimated 40 fF of wiring on each output and none on the switch nodes. Extraction with capacitance only (`signoff extract signoff/lna_core.toml lna_core`) finds 37.8 fF on each output (23.5 fF to vss, 9.3 fF to the cascode's source node, 2.75 fF to vcas, 2.0 fF to the switch nodes) and 5.6 to 5.9 fF on each switch node, of which 2.3 fF is the cmim's bottom plate over the substrate. The first drawing carried 67 fF on each output and 8.8 fF on each node, which put the 5.2 GHz state at 4.78 GHz. The design notes give the steps that re-centred it at 5.24 GHz. The layout fault is `tests/faults/riser_without_vias.patch`, a riser drawn without its TopVia2 cuts.

`layout/bias_mirror.py` draws the mirror in bands. The pmos units stand in two rows of single 50 um fingers, each with a dummy at both ends: the feed row D F F F P F F F P F F F D, with the two diode units (P) among the nine feed units (F), and the vcas row D F P F F P F F P F F P F D, the vcas feed and its diode in the ratio of two to one. The reference, sink and vcas sink stand in one common-centroid row D R S C S R D of 10 um units, and the four replica devices side by side between dummies, with the replica cascode beside them. An ntap stands beside each end of each pmos row, and ptaps under the nmos rows, within the kit's latch-up distance. The pmos units are single 50 um fingers because Magic extracts each finger as a device that every bench simulates. With the 5 um fingers of the first drawing the mirror extracted to 271 transistors (`signoff extract` of the drawing on 47ff663), and CI could not carry them. The wider fingers lower the core current by 3.6% and gain_2g4 at ss_hot by about 0.2 dB (design notes, "Fewer and wider fingers"). The extracted mirror moves the core current at tt by 11.7 nA against its schematic, because it adds capacitance only (an operating-point deck run by `signoff sim` at tt on 92e2976, design notes).

`layout/switch_driver.py` draws the driver's 32 logic devices, the bank's and the trap's, in an nmos row over the vss rail and a pmos row in one NWell under the vdd rail, wired through eighteen Metal3 tracks between them, with sw_gate, sw_bias, trap_gate and trap_bias on 1 um tracks. The two dividers' four rhigh resistors lie side by side in one orientation between two dummy rhigh, so that each pair's ratio, which sets sw_bias or trap_bias at half the supply, holds under a gradient. XRdelay and XRtrap_delay stand beside them, and XCtrap_delay, its bottom plate on vdd, and XCdelay beyond.

## Model

`model/corduo.va` is a Verilog-A model of `corduo` with the same ports, compiled by OpenVAF (`make model`) and loaded into ngspice. Each side is the half circuit of the differential mode: the bond wire, pad, Lg1, Cg and Lg2 as lumped elements with the Q-10 loss, the input device's gate resistance, Cgs and Cgd, the source's capacitance and the degeneration inductor, a drain current with its cubic term times a headroom factor of the output voltage, the cascode's delay, the stack's output admittance, a lossy reverse coupling, the tank of each state selected smoothly by band_sel, and on each output the trap's inductor in series with a resistance and a capacitance fitted in each state, closed in the 5.2 GHz state and in power-down as the driver closes it. The drain current, the cascode's current and the supply current are scaled by a lagged copy of enable, a first-order state whose time constant is fitted to the transistor wake-up at each corner, and in power-down the model holds the 2.4 GHz tank as the switch driver does. Every resistive element and the drain carry white noise, so the noise benches can run on the model too.

The command bench `model` (`model/bench.py signal`) runs at every corner. It simulates the whole circuit, the gm stage (its three-port admittances in both states, the admittance of its trap port in both states, its drain noise, a DC sweep of the gate at the quiescent output, and a short large-signal sweep at 2.44 GHz with each output carrying the swing that the tank gives) and the input match, all with the three drawn blocks extracted, fits the model's parameters to them with scipy, and then simulates the model. The cubic of the drain current comes from the DC sweep and its headroom term from the large-signal sweep, which brought the model's P1dB from 1.0 dB to 1.6 dB above the transistor record to within 0.3 dB of it. It prints `p1db_dbm` from a power sweep at 2.44 GHz in the 2.4 GHz state, `gain_error_db`, the larger of the band-centre gain differences against the transistors, the isolation of transistors and model side by side in both states (`transistor_isolation_5g2_db` beside `model_isolation_5g2_db`, and the same for 2.4 GHz), and `fit_error_pct`, the worst fit error, which the project's row `model_fit` holds under 5%. At tt the model's S11 lies within 0.4 dB of the transistors' at both band centres. Where the match is deepest, -30.6 dB at 2.44 GHz at ff_hot, the two differ by 2.2 dB (model/corduo.lib). The command bench `model_wake` (`model/bench.py wake`) fits the model the same way, runs the transistor wake-up in the 2.4 GHz state and the power-down gain, fits the lag to the wake-up, and prints `transistor_wake_ns` and `model_wake_ns`, `transistor_gain_off_db` and `model_gain_off_db` beside each other. It runs apart from `model`, so that the planted faults aimed at the model's rows rerun the fit and the model's sweeps without the transistor wake-up, which takes most of the time. In the same CI run the model wakes within 0.14% of the transistors at every corner (82.34 ns against 82.42 ns at tt), and its power-down gain reads 0.5 dB to 3.7 dB above the transistors' (-45.1 dB against -47.5 dB at tt), so it overstates the leakage of a signal through a powered-down corduo.

| record | command | result at tt |
|---|---|---|
| transistor P1dB, tt and ff_hot, with the model's beside it | `make p1db-record` | -14.95 dBm on the transistors, -14.75 dBm on the model (run on commit ba5d225; -15.59 and -15.32 dBm at ff_hot) |
| 5.25 GHz blocker in the 2.4 GHz state | `make blocker` | 1 dB of desensitisation at -9.21 dBm on the model; the transistors lose 1.46 dB at -9.01 dBm (run on commit ba5d225) |
| 2.44 GHz blocker in the 5.2 GHz state, the trap closed | `make blocker` | 1 dB of desensitisation at -12.99 dBm on the model; the transistors lose 1.59 dB at -13.0 dBm, against 1.86 dB before the trap (runs by `signoff sim` of its two benches on the circuit of bb0fa58, see the design notes) |
| isolation of the 5.2 GHz state split into the tank's selectivity, the gm ratio and the band droop, with the tank's loaded Q | `signoff sim records/corduo_records.toml isolation --corner CORNER --samples 0` | 14.02 dB, from 18.76 dB of selectivity at a loaded Q of 5.11, less 4.54 dB of gm ratio and 0.20 dB of droop (run on commit 151000d, before the trap) |
| wake-up into the 2.4 GHz state with the reference stopped in power-down, at every corner, beside wake24 | `make wake-reference-record` | 82.03 ns against 80.24 ns with the reference running, 0.02754 uA in power-down (run on commit a2f43c6, first cut of the trap, see Power-down) |

In the make blocker run on commit ba5d225 the blocker sweep of 31 powers took 3.0 s of CPU on the model, and one transistor point of it 218 s. The records were run on commit ba5d225, before the bias mirror and the switch driver were drawn, with the core alone extracted and the mirror's earlier 5 um fingers, which gave 3.6% more core current. The P1dB record and the 2.4 GHz state's blocker record have not been run again since. The 5.2 GHz state's blocker record was run once on the circuit of bb0fa58, with the trap drawn and all three blocks extracted, by its two benches (`signoff sim records/corduo_records.toml blocker_5g2 --corner tt --samples 0`, then `blocker_spot_5g2`), and its transistor point took 247 s of CPU. The same point on the design before the trap (f0d9996) lost 1.86 dB, with nearly the same gate-source swing (0.1172 V against 0.1156 V), so the blocker acts on the input stage with or without the trap. make blocker as a whole has not been run on the trap.

You can take the model into your own receiver simulation without the kit. `model/corduo.lib` holds its fitted parameters, one section a corner, each a `.model corduo_model corduo` card with the corner's supply and temperature and the band-centre gains of transistors and model beside it. `make model-params` writes it from the model bench at the five corners, and `tests/test_model_lib.py` simulates the model from that file alone at tt and ff_hot against the figures written there. The datasheet's section "Behavioural model" shows the lines that load it.

## Planted faults

Each planted fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must turn a passing row or check into a failing one.

| patch | slip | caught by |
|---|---|---|
| riser_without_vias.patch | the cascode risers drawn without their TopVia2 cuts | LVS, `signoff/lna_core.toml` |
| divider_head_without_via.patch | the switch driver's lower divider resistors drawn without the Via1 on their heads, so they hang open from sw_bias and trap_bias | LVS, `signoff/switch_driver.toml` |
| driver_outputs_swapped.patch | the switch driver's sw_gate and sw_bias wired in the wrong order, so the bank stays off in the 2.4 GHz state | gain_2g4, transistors |
| degeneration_to_pin_ground.patch | the n-side degeneration tied to the ground pin rather than vss_chip, a top-level slip that no block simulation sees | model_agreement, model against transistors |
| trap_bias_at_vss.patch | the core's trap_bias pin wired to vss_chip at the top level, so the open trap's nodes sit at vss and a tone pulls them below it | trap_junction_tone, transistors |
| copy_left_on_reference.patch | the vcas branch's sink left on iref in power-down, in the mirror's schematic and drawing alike, so it copies the reference and its diode's pull-up carries 50 uA from the pin | standby_current |
| cascode_pulldown_inverted.patch | the vcas pull-down driven by enable rather than its inverse, in the mirror's schematic and drawing alike, so it holds the cascodes off whenever corduo should amplify | gain_2g4 |

tap_resistor_narrow.patch, the centre-tap resistor a tenth as wide, is kept as a listed miss. With the headroom term fitted at 2.44 GHz the model's P1dB falls to -22.42 dBm at ff_hot on that slip, under the limit, but the model bench fails on the slipped circuit at ss_hot and ss_cold, so signoff does not count the slip as caught (the faults section of the CI run on commit 952f2e3). `signoff/pending` gives the reason.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice, OpenVAF, Magic, Netgen, KLayout with its Python module, Python 3 with its venv module (Debian's python3-venv) and `signoff`, the project's sign-off tool. On a fresh machine these two commands set up, print the results and sign off:

```
make
make check
```

`make` makes a virtual environment in build/venv from requirements.txt with the python3 on your PATH, then builds the gm/ID tables, draws the three blocks, compiles the model and prints the results table at tt. It makes the environment once, and again whenever requirements.txt changes, so you never install into the machine's own Python, which Debian refuses (PEP 668). Every target runs its scripts on that environment. The Makefile also puts build/venv/bin first on PATH, because signoff starts each bench's `post` and `command` through bash with the PATH that it was given, so their `python3` is the environment's too. When you run `signoff sim` by hand, activate the environment first (`. build/venv/bin/activate`). On a clean clone of commit f7133f0 with an empty HOME and Debian's /usr/bin/python3 first on PATH, which refuses pip installs, `make` made the environment and printed the table in 460 s on 8 cores.

`make check` is the test command. It builds the gm/ID tables, draws the three blocks and compiles the model, then runs pytest on the measurement package, the posts, the model's fit and the shipped model parameters beside `signoff run` of every configuration in signoff/, each into its own log under build/logs. It prints the logs when all have ended, then `signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off. A binding row listed in `signoff/pending` makes the verdict SIGNOFF OPEN; the items listed now bind nothing. `.ci/run` installs python3-venv where python3 cannot make a virtual environment with pip, then calls `make check`.

| target | what it does |
|---|---|
| `make` | makes build/venv, builds the gm/ID tables, draws the three blocks, compiles the model and prints the tt results table from `signoff sim` of each bench, each figure beside its limit and margin from the rows of signoff/corduo.toml and the limits that it includes. A figure that a row runs at several supplies, such as the standby current, is the worst of them and names the supply that gave it |
| `make layout` | draws lna_core, bias_mirror and switch_driver into build/gds/, each from its own script under layout/ |
| `make layout-png` | writes the layout pictures doc/lna_core_layout.png, doc/bias_mirror_layout.png and doc/switch_driver_layout.png |
| `make crossings` | runs ac24, ac52, noise24, noise52 and stability at four process-against-passives crossings and writes doc/crossings.rst |
| `make offcap` | runs the one-unit sweep of the switch's off-state capacitance |
| `make model` | compiles model/corduo.va into build/model/corduo.osdi |
| `make model-params` | runs the model bench at the five corners, two at a time, into build/model-params, and writes the fitted parameters into model/corduo.lib, one section a corner (about 4.5 minutes, 7.5 CPU minutes) |
| `make p1db-record` | runs the transistor power sweeps at 2.44 GHz and 5.25 GHz at tt and ff_hot, the three drawn blocks extracted, and the model at the same corners, into build/records/p1db.txt (about 13 and 21 CPU minutes) |
| `make blocker` | runs the model's 5.25 GHz blocker sweep in the 2.4 GHz state at tt and one transistor run at its 1 dB point, into build/records/blocker.txt and blocker_summary.txt, then the same for a 2.44 GHz blocker in the 5.2 GHz state, into blocker_5g2.txt and blocker_summary_5g2.txt |
| `make wake-reference-record` | runs the wake-up into the 2.4 GHz state with the reference stopped in power-down and wake24 beside it at the five corners, two corners at a time, into build/records/wake_reference.txt (about 9.4 CPU minutes). WAKE_REFERENCE_RECORDS and WAKE_REFERENCE_SIGNOFF name the two configurations |
| `make sparams` | writes build/sparams/corduo_2g4_CORNER.s4p, corduo_5g2_CORNER.s4p and their 100 ohm differential two-ports at all five corners, with the three drawn blocks extracted, from the AC runs of the stability bench alone (the `sparams` record), two corners at a time (about 20 s); each header names the corner, the view, the command and the commit |
| `make datasheet` | draws the datasheet's plots from the run in DATASHEET_RUN (default build/signoff/corduo) and the records in build/records; their footers name the command and commit of the run, the commit from the git repository that holds the run unless DATASHEET_COMMIT names it |

## Benches

Every bench drives rf_p and rf_n from two anti-phase 50 ohm sources (a bench balun), loads each output with 150 fF and 2 kohm to vdd, draws iref from vdd, and drives band_sel through 50 ohm. The balun's resistors are noiseless in the noise benches, and the noise post adds the source's part at 290 K from the gain of each side, because this ngspice puts a resistor given its own temperature 300 K too hot. The measurements from ngspice output (mixed-mode S-parameters with scikit-rf, gain, Rollett K and delta, noise figure, worst picks, ring-down, tone fits and settling times) are in the `measure` package, with tests in tests/.

| bench | figures | time at ss_hot in the CI run | minutes |
|---|---|---|---|
| ac24, ac52 | gain_db, isolation_db, s11_db, and in ac24 trap_tone_min_v, the open trap's node bias less its swing under -22 dBm at 5.25 GHz from the AC transfer to the node | 9 s, 8 s | 2 |
| noise24, noise52 | nf_db, from one noise run driven from each side | 6 s, 5 s | 2 |
| power | supply_mw, the larger of the two states | 33 s at tt | 3 |
| driver | static_ma, the switch driver's own current | 1 s at tt | 1 |
| stability | k_min, delta_max, ringdown_db, unsettled_responses | 4 min 17 s | 15 |
| bandswitch | margin_db, settle_powerup_ns, settle_to52_ns, settle_to24_ns, from two tones at -40 dBm through a supply ramp and a change of band each way | 8 min 17 s | 20 |
| offbias | settling of sw_bias and of the switch nodes after power-up and after a change into 5.2 GHz, the least node voltage and largest gate voltage of the off switch under -22 dBm at 5.25 GHz, and the same of the open trap after a change into 2.4 GHz under -22 dBm at 2.44 GHz | 4 min 25 s | 15 |
| standby | standby_ua, the current into the vdd pin with enable low, from an operating point, 2 us after a supply ramp and 2 us after entry from the 5.2 GHz state | 19 s for each supply | 5 |
| offgain | gain_db with enable low at 2.44 and 5.25 GHz, both band_sel levels, and the input match in power-down | 4 s | 2 |
| wake24, wake52 | wake_ns, from enable rising after a long power-down, with band_sel changed while powered down, from two tones at -40 dBm | 2 min 30 s, 2 min 26 s | 10 |
| wake_signal | node_min_v and gate_node_max_v of the off switch while it is open, through a wake-up into 5.2 GHz and a power-down under -22 dBm at 5.25 GHz, and the same of the open trap through a wake-up into 2.4 GHz under -22 dBm at 2.44 GHz | 2 min 58 s | 10 |
| model | p1db_dbm, gain_error_db, fit_error_pct, and the isolation of transistors and model, from the blocks' fit and the model's own runs | 37 s | 10 |
| model_wake | the wake-up and off-state gain of transistors and model, from the blocks' fit, the lag's fit and the model's own runs | 1 min 32 s | 10 |

The times are the wall time of each bench's run at ss_hot in the clean-clone CI run on commit ddabcc0, from its run folder's first and last file, with up to eight runs side by side, one ngspice thread each. They are wall times, not CPU times. Every one is under its `minutes`, each run's time limit in signoff/corduo.toml. In that run the spec section took 1187 s, the faults section 227 s and the whole of `.ci/run` 1459 s (24.3 minutes, 9304 s of CPU). The next clean-clone run, on 521de0d with the same code and only documents changed, took 1641 s (27.4 minutes), over the 25 minutes that CI may take, so CI's time is not yet held under 25 minutes. The trap's runs joined offbias and wake_signal rather than adding transients, and they take 20 ps steps, 20 points in each period of 2.44 GHz. bandswitch, offbias, wake24, wake52, wake_signal and the transistor wake-up of model_wake solve with KLU and a relative tolerance of 1e-3, where the configuration sets 1e-4 for every other run. The looser tolerance took about a fifth off their CPU time. Against the CI run on b6b9097, which solved them to 1e-4, it moved the settling and wake-up times by at most 0.16 ns and the bandswitch margin by at most 0.011 dB, but the peak voltages of the -22 dBm runs by up to 9 mV: the junction figures rose by up to 8.7 mV (offbias_junction at ss_cold, 0.2021 V to 0.2108 V) and the oxide figures fell by up to 7.9 mV, which is the less cautious way, and the trap's figures moved by up to 6.3 mV either way (design notes, "CI time with the trap"). Every such row keeps at least 0.096 V to its limit. stability keeps the default solver, because with KLU its operating point failed at ss_cold, and so do the noise benches, whose .noise KLU breaks. Magic extracts each finger as its own transistor, so the extracted core runs about ten times slower than its schematic. The three drawn blocks extract to 388 transistors, 290 in the core, 57 in the mirror and 41 in the driver. Three benches were shortened earlier without a figure that needs what was cut: the ring-down takes 10 ps steps and kicks 40 ns apart, the off-state tone run starts from the settled 2.4 GHz state rather than a supply ramp, and the wake-signal run powers down 150 ns after enable and stops 10 ns later, where the switch has closed.

The bandswitch run is void when the residual of its tone fit comes within 20 dB of the smaller tone, and a state still drifting by more than 0.1 dB reads its whole length as its settling time. The stability run voids its ring-down figure and counts the response when any response to a kick was not quiet before the kick, or does not fall over each of the last two 10 ns windows while above its floor.

## Documents

The datasheet, doc/datasheet.rst, gives the ports, operating conditions, every row's figures with its run and view, and the curves that `make datasheet` draws. The design review, under doc/, keeps the review of the plan and of the first circuit, each failing case with its fix and the run or test that shows it. The design notes, beside it, keep each design failure met on the way, with its cause and fix, and the crossings table of doc/crossings.rst.
