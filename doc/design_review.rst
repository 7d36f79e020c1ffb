Design review
=============

The plan of corduo was reviewed before any circuit work by reviewers who saw only the
specification and the plan, each working concrete failing cases through it by hand. A second
review read the plan and the specification again and added case D1. A review of the first
circuit, made by reading its netlists and waveforms and running its benches again, added cases E1
to E6. The table keeps each case, its severity, what was done, and the run or test that shows it
now. A run named without its view is ``signoff run signoff/corduo.toml``, which simulates the three
drawn blocks, lna_core, bias_mirror and switch_driver, extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Shown by
   * - A1
     - high
     - The switch off-capacitance counted junctions only. With the gate at the differential
       virtual ground the overlap counts too, and a switch twice too wide put 420 fF in the
       5.2 GHz state, which tuned to 4.91 GHz with about 9.3 dB of isolation.
     - Differential switch units of half the width, off-capacitance of junctions and overlap.
       The one-unit sweep (``make offcap``, tt) found 0.61 fF/um rather than 0.5, so the units are narrower than the
       plan's. The drawn core's node wiring then took them to five fingers, and the bank's on-state Q is
       near 15 at tt (see the design notes).
     - ac52 ``gain_db`` and ``isolation_db`` at every corner (least isolation 13.30 dB at
       ff_hot, core extracted). ``make offcap`` runs the one-unit sweep, whose result is in the design notes.
   * - A2
     - medium
     - Output pads and bond wires made the 150 fF mixer look larger and detuned the 5.2 GHz
       state to 4.76 GHz.
     - out_p and out_n are on-chip tank nodes with no pad or wire. The mixer load of 150 fF and
       2 kohm sits on the tank nodes in every bench.
     - ac52 at every corner, with the load in ``benches/fixture.sp``.
   * - A3, B2
     - medium
     - The Q-10 fit falls to about 3 away from the bands, so a stability pass could draw its
       damping from the inductor model.
     - The stability bench runs again with a low-loss variant whose Q stays between 11 and 28 from
       0.3 to 20 GHz, and the rows take the worse run. Its first run (signoff sim, tt, in the design notes) found a common-mode K of -0.38,
       which the common-mode damping now fixes.
     - stability ``k_min`` and ``delta_max``, both variants, at every corner.
   * - B1
     - high
     - The differential K cannot see a common-mode or bias-loop oscillation, an AC sweep gives
       finite S-parameters even with right-half-plane poles, and uncoupled tank halves put the
       common-mode resonance at 5.6 GHz.
     - K and delta over the differential and common-mode two-ports, tank halves coupled with
       k = 0.5, current kicks at the outputs in both modes and at the supply, and a bandswitch
       run that is void when its residual comes within 20 dB of the smaller tone.
     - stability ``k_min``, ``delta_max`` and ``ringdown_db`` at every corner, and the bandswitch
       residual, which the post prints.
   * - B3
     - high
     - vcas from a divider off vdd leaves M1's drain where one corner put it. At ff, 1.08 V,
       85 C M2 leaves saturation at 0.28 V of swing, less than the 0.36 V of -22 dBm.
     - vcas from a replica of M2 over an rppd segment, and ff, 1.08 V, 85 C is a corner. The
       replica holds M1's drain at 0.22 V to 0.30 V over the five corners (operating
       points of the ac24 netlists of that run).
     - ``p1db_2g4`` on the model at every corner, whose headroom term is fitted to a
       large-signal sweep of the gm stage at 2.44 GHz along the tank's load line (least
       -16.20 dBm, at ss_cold, model runs on commit ba5d225). The transistor record
       ``make p1db-record`` on that commit gives -14.95 dBm at tt and -15.59 dBm at ff_hot at
       2.44 GHz, core extracted, 0.20 dB and 0.27 dB under the model. At ff_hot the least cascode Vds at the compression step, 0.268 V, has reached the
       cascode's saturation voltage, so headroom sets that corner's 1 dB point, with 6.4 dB to
       spare against -22 dBm. The design notes give the record.
   * - B4, C2
     - medium
     - With Ron W of 500 to 600 ohm um, the bank's Q at ss, 1.08 V, 85 C left the 2.44 GHz gain
       near 15.4 dB.
     - The bank is sized with its ss loss in the gain budget, and the 2.4 GHz band is centred
       between the cap corners.
     - ac24 ``gain_db`` at ss_hot, 17.13 dB against 16 dB with the core extracted, and the
       project's 12-sample row at ss_hot and ff_hot, 17.05 dB least.
   * - B5
     - medium
     - With nodes a and b at vdd in the 5.2 GHz state, -22 dBm at ff cold put 1.6 V across the gate
       oxide of the off switch.
     - Nodes a and b sit at half the supply in the 5.2 GHz state, from the switch driver's
       rhigh divider, which drives sw_bias itself and is cut in the 2.4 GHz state.
     - The project's rows ``offbias_oxide`` (1.078 V largest, at ff_cold) and ``offbias_junction``
       (0.044 V least, at ss_cold), taken with -22 dBm at 5.25 GHz right after a change into
       5.2 GHz. ``make p1db-record`` gives, in the 5.2 GHz state at tt, 0.99 V gate to drain on
       the off switch at -22 dBm and 1.38 V at that state's P1dB (-15.83 dBm), which passes 1.32 V
       near -16 dBm. The cascode's drain-source voltage passes 1.32 V near -20.6 dBm in that
       state. The record holds the cascode, input device and off switch, not every device, and
       the datasheet gives -22 dBm as the largest input for which these voltages were checked.
   * - C1
     - not a fault as computed
     - The report's drain-noise term was four times too large. With the right term the noise figure
       at 5.25 GHz is about 2.5 dB.
     - Kept from it: the noise budget per band, the mixer load noiseless in the noise benches,
       and the compression ceiling on gain.
     - noise24 and noise52 at every corner (highest 3.48 dB at ff_hot, with the source at
       290 K as case E1 puts it).
   * - C3
     - closed
     - The CPU budget was recomputed at about 79 CPU minutes.
     - None needed.
     - The measured times of each bench are in the README.
   * - D1
     - high
     - The ring-down figure compares the peaks of the first and last 10 ns only. A kick that starts
       a common-mode or bias-loop mode at 1 mV, growing with a 10 ns time constant, reads +5 dB
       and passes, and so does a limit cycle that was running before the kick.
     - Every response to every kick (differential and common output, supply, vcas, vg1, both band
       states) must be quiet before its kick, and its window peaks must fall over each of the last
       two steps unless they are under a floor of 1e-3 of the first peak or 10 uV. A response
       that fails voids the ring-down figure and is counted.
     - The project's row ``stability_settling`` at every corner, and the tests in
       ``tests/test_ringdown.py``, which use the case's own numbers.
   * - E1
     - medium
     - The balun's 50 ohm resistors were given ``temp=16.85`` to sit at 290 K. This ngspice makes
       such a resistor's noise at T + 300.15 K whatever the circuit's temperature, so the source
       sat at 317 K and every noise figure read low: noise24 gave 2.50 dB at tt where the source
       at 290 K gives 2.67 dB, and 3.25 dB at ff_hot against 3.46 dB.
     - The balun's resistors are noiseless, and the noise post adds the source's 290 K part from
       the gain of each side, which the deck takes from one noise run driven from each side.
       ``dtemp`` with the circuit's temperature was tried first and left the resistor silent.
     - ``tests/test_source_temperature.py`` runs ngspice on matched 10 dB pads held 100 K above
       the circuit, at -40 C and 85 C, through the noise post. Its answers, 10.546 dB and
       11.824 dB, move when the source is put at any temperature other than 290 K. nf_2g4 and
       nf_5g2 at every corner.
   * - E2
     - high
     - The core current came from one 8 um replica of M1. Twelve tt samples gave 6.63 to 8.59 mA,
       and two of twelve ss_hot samples of ac24 fell under 16 dB (15.79 dB least), where the
       nominal gain was 16.52 dB.
     - A replica of one core side at a tenth of its width, four 8 um devices under their own
       cascode copy, fed 450 uA from long mirrors, sets vg1. The core runs 4.7 mA a side, with
       0.28 nH of degeneration and a 1.9 nH Lg1. Twelve tt samples now give 9.74 to 10.62 mA
       (``signoff sim signoff/corduo.toml power --corner tt --samples 12``, schematic).
     - The project's rows ``gain_2g4_mismatch_hot`` and ``gain_5g2_mismatch_hot``, 12 samples at
       ss_hot and ff_hot, and the locked tt mismatch rows.
   * - E3
     - low
     - The switch unit's node resistors differed, 100.7 kohm on node a and 201 kohm on node b,
       though the comment said they were equal, so the two nodes settled at different rates and
       loaded the tank halves unequally. The switch's finger comment gave 3.53 um where 2.6 um is
       drawn.
     - Both node resistors are one rhigh of 0.5 by 12.2 um, 40 kohm, and the comment gives the
       drawn finger, five of 2.6 um. The fix first made both 100 kohm. The drawn core then took
       them to 40 kohm in place of a lossy trim cmim, because their loss holds the 5.2 GHz
       band-centre gain under the compression ceiling (design notes, "5.2 GHz state detuned on
       the drawn core").
     - LVS of the drawn core, which compares both resistors with the schematic, and ac52 at every
       corner.
   * - E4
     - medium
     - ``benches/post_ac.py`` took the EMF as 1 V instead of reading it, so a change of a deck's
       sources would have shifted every gain and S11 without an error.
     - ac24 and ac52 write the differential EMF, and the post divides by it.
     - ``tests/test_post_ac.py`` runs the post on tables with 0.5 V and 2 V of EMF and on one
       without it, which must fail.
   * - E5
     - medium
     - bandswitch changed band one way only, from 2.4 to 5.2 GHz, so the change back, in which the
       switch nodes discharge from half the supply, and the settling times were never measured.
     - bandswitch goes from 2.4 to 5.2 and back to 2.4 GHz, fits the gain of each settled state,
       and prints the settling time of power-up and of each change, to within 0.5 dB of the
       settled gain, from 2 ns tone fits.
     - The project's rows ``settle_powerup``, ``settle_to_5g2`` and ``settle_to_2g4`` (at most
       200 ns) and ``function`` at every corner, and ``tests/test_post_bandswitch.py``.
   * - E6
     - high
     - In the 5.2 GHz state the switch nodes followed a rhigh divider and 7.5 pF with a time
       constant near 450 ns. At ff_cold, powered up in the 5.2 GHz state with -22 dBm at
       5.25 GHz, a switch node fell to -0.035 V in the first 100 ns, near forward bias of its
       junction, and with the final bench the old driver let the nodes reach -0.41 V.
     - The driver's divider, 5 kohm a side, drives sw_bias directly and is cut off in the 2.4 GHz
       state. The switches open about 40 ns after band_sel rises, through a rhigh and cmim delay
       that a PMOS resets at once, so the nodes reach half the supply first.
     - The offbias bench at every corner and the project's rows ``offbias_mid_powerup``,
       ``offbias_nodes_powerup``, ``offbias_mid_change`` and ``offbias_nodes_change`` (at most
       200 ns to within 5% of final), ``offbias_junction`` (least node voltage at least 0 V) and
       ``offbias_oxide`` (at most 1.32 V across the off switch's oxide), taken with -22 dBm at
       5.25 GHz right after the change into 5.2 GHz.

Review of the power-down plan
-----------------------------

The plan of the power-down was reviewed by reading, before any circuit work, by a reviewer given
the specification, the whole plan and the circuit as built, hunting failures of the power-down
across the design. Each finding was checked against the netlists before the plan was changed, and
no requirement was eased. The table keeps each case, what was built, and the run or test that
shows it now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Shown by
   * - P1
     - high
     - Both ways first offered to cut the iref copies fail. Pulling pgate to vdd while the
       reference diode still biases the sinks draws their 150 uA through the pull-ups. Series
       switches in the sink drains let pgate creep to vdd over microseconds, so the feeds leak
       about 3 uA 200 ns after entry and a transient reads whatever time it was taken at. A switch
       in a feed branch eats the vcas feed's headroom at ss_hot.
     - Nothing of the power-down sits in series with a bias current. A pass gate cuts the copies'
       gates from iref and a small NMOS holds them at vss, small PMOS devices pull pgate and
       pgate_cascode to vdd, and small NMOS devices pull node top (and through the filter vg1)
       and vcas to vss. The reference diode stays, so iref never floats.
     - The project's row ``standby_current`` at every corner and at 1.08, 1.2 and 1.32 V, from
       an operating point and from transients 2 us after the ramp and 2 us after entry, which
       must agree (``tests/test_post_standby.py`` refuses P1's creeping reading). The operating
       point record (``signoff sim records/corduo_records.toml operating_point --corner ss_hot
       --samples 0 --schematic``) gives M1 a drain-source voltage of 0.21484 V against a
       saturation voltage of 0.18746 V before and after the change.
   * - P2
     - high
     - Folding two wake-ups and two power-down segments into bandswitch doubles its run, near
       24 minutes at ss_hot once the mirror and driver are drawn, and one run cannot be split.
     - bandswitch is unchanged. Each wake-up is its own short deck from an operating point with
       enable low, wake24 and wake52 in each band state and wake_signal under the tone, and
       band_sel changes while powered down in wake24 and wake52. Power-up with enable low and
       entry from the on state are in the standby deck.
     - The CPU time of every bench at ss_hot in the README, each under its ``minutes``, and the
       CI time.
   * - P3
     - medium
     - Leakage peaks at ff, 1.32 V, 85 C, which none of the five corners holds.
     - The standby row runs at 1.08, 1.2 and 1.32 V at every corner, which covers each corner's
       own supply.
     - ``standby_current`` at ff_hot and 1.32 V, the largest figure of the row.
   * - P4
     - medium
     - A memoryless enable factor in the model leaves node mid with no DC path when it is 0,
       scaling the drain alone lets Cgd's current reach the tank, and the model would wake in
       0 ns.
     - The drain current, the cascode's current and the supply current are scaled by a lagged
       enable, a ddt state whose time constant the model bench fits to the transistor wake-up at
       the same corner, and node mid keeps 1 uS to vss.
     - The model bench converges with enable low at every corner and prints
       ``transistor_wake_ns``, ``model_wake_ns``, ``transistor_gain_off_db`` and
       ``model_gain_off_db``. ``tests/test_model_enable.py`` steps enable on the compiled model.
   * - P5
     - low
     - A vg1 or vcas pull-down driven by the wrong polarity is off in power-down, so aimed at the
       standby row it is missed. It shows only when on, where the gain collapses.
     - That slip, ``tests/faults/cascode_pulldown_inverted.patch``, is aimed at gain_2g4, and a
       copy left on iref, ``tests/faults/copy_left_on_reference.patch``, at the standby row. Each
       patch makes its slip in the mirror's schematic and in its drawing alike, because every
       bench simulates the drawn mirror.
     - Both slips caught in the faults section of ``signoff run signoff/corduo.toml``.

Review of the cross-band trap plan
----------------------------------

The plan of the switched 2.44 GHz trap was reviewed by reading, before any circuit work, by a
reviewer given the specification, the whole plan and the circuit as built, hunting failures of the
trap in ordinary operation, band changes, power-down and wake-up under -22 dBm, and the budgets.
T1 was checked by a half-circuit calculation with the cmim scaled by 0.9 and 1.1, and T2 to T4
against the netlists of the driver and the core. No requirement was eased. The table keeps each
case, what was built, and the run or test that shows it now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Shown by
   * - T1
     - high
     - Ct is a cmim and Lt a fixed model, so at the cmim corner that makes Ct small a trap tuned
       to 2.44 GHz resonates near 2.57 GHz. At 2.44 GHz it is then capacitive and cancels part
       of the tank's inductance, for about 3 dB of isolation rather than 8 dB.
     - The trap is tuned below 2.44 GHz at tt, so that at either cmim corner it stays near
       the band. Ct is 0.51 pF, an 18.3 um cmim, for 9 nH a side, series resonant at 2.36 GHz at tt. The drawn 5.2 GHz state's gain dips at 2.39 GHz at tt, 2.28 GHz with the wcs caps and 2.52 GHz with the bcs caps.
     - ``isolation_5g2_stretch`` at every corner (the locked 15 dB, aimed at 17 dB), at least 18.31 dB (ss_hot) in the CI run on ddabcc0. ac52 at the four crossings of process against passives, with the core drawn, gives at least 18.22 dB at ff_wcs_hot (design notes, "Trap at the cap corners").
   * - T2
     - high
     - A trap gate that is the complement of sw_gate opens the trap at once on a change into
       2.4 GHz with its nodes at vss, where a -22 dBm tone at 2.44 GHz takes them to about
       -0.4 V. Into 5.2 GHz it would close only after the bank's delay, and in power-down it
       would be open.
     - trap_gate and trap_bias come from logic of their own in the switch driver: the trap opens
       only when enable is high and band_sel selects 2.4 GHz, after a delay cell of its own, and
       closes at once on a change into 5.2 GHz and on power-down. A delay cell of its own, 58 kohm rhigh into 1.25 pF from vdd with a reset PMOS, opens the trap 38 to 105 ns after the request, when its nodes stand near 95% of their bias.
     - ``trap_junction_change``, ``trap_oxide_change``, ``trap_junction_wake`` and ``trap_oxide_wake`` at every corner, from offbias and wake_signal with -22 dBm at 2.44 GHz: least node voltage 0.097 V, largest oxide voltage 1.071 V, in the CI run on ddabcc0. The planted slip ``tests/faults/trap_bias_at_vss.patch`` is caught by ``trap_junction_tone``.
   * - T3
     - medium
     - Steering the one mid-supply divider to two sets of nodes needs pass devices at
       mid-supply with about 0.54 V of gate drive at ss_cold, slow enough to cost the bank's
       junction margins.
     - A second divider onto trap_bias, cut by its own PMOS whenever the trap is closed. The
       two dividers never conduct together. The second divider is 5 kohm over 5 kohm of rhigh, drawn beside the bank's between two dummies.
     - ``driver_current`` 0.113 mA at tt against at most 0.15 mA, and ``offbias_junction`` and ``wake_junction`` at least 0.196 V and 0.205 V, against 0.052 V and 0.064 V before the trap, in the CI run on ddabcc0.
   * - T4
     - medium
     - A trap node carries about 0.6 pF against a bank node's 0.18 pF. With 40 kohm node
       resistors and a delay of five time constants the trap would stay closed past the 200 ns
       of the 2.4 GHz settling and wake-up rows.
     - Trap node resistors of 20 kohm, each node carrying about 0.58 pF, and the delay above, about four of their time constants.
     - ``settle_to_2g4`` at most 100 ns and ``wake_2g4`` at most 99 ns, both at ss_cold, in the CI run on ddabcc0, with the trap's rows met.
   * - T5
     - medium
     - Two new -22 dBm transients at five corners would add about 40 CPU minutes to CI.
     - The change into 2.4 GHz under the 2.44 GHz tone joins offbias, the wake-up into 2.4 GHz
       joins wake_signal, and the 5.25 GHz tone on the open trap is judged from ac24's transfer
       to a trap node. The trap's runs take 20 ps steps, 20 points in each period of 2.44 GHz, and stop at 170 ns, which leaves at least the 50 ns of open trap that their posts require.
     - The clean-clone CI time in the README, 1459 s (24.3 minutes, 9304 s of CPU) on 8 cores, with the time of each bench's run.
