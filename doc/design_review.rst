Design review
=============

The plan of corduo was reviewed before any circuit work by reviewers who saw only the
specification and the plan, each working concrete failing cases through it by hand. A second
review read the plan and the specification again and added case D1. The table keeps each case, its
severity, what was done, and the run or test that shows it now. Runs are ``signoff run
signoff/corduo.toml`` on the schematic unless another is named.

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
       plan's and the bank's on-state Q is near 18 at tt (see the design notes).
     - ac52 ``gain_db`` and ``isolation_db`` at every corner (least isolation 14.5 dB at
       ff_cold). ``make offcap`` runs the one-unit sweep, whose result is in the design notes.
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
     - The model's P1dB at ff_hot and the recorded transistor P1dB check come with the model,
       which is not built yet and is listed in ``signoff/pending``.
   * - B4, C2
     - medium
     - With Ron W of 500 to 600 ohm um, the bank's Q at ss, 1.08 V, 85 C left the 2.44 GHz gain
       near 15.4 dB.
     - The bank is sized with its ss loss in the gain budget, and the 2.4 GHz band is centred
       between the cap corners.
     - ac24 ``gain_db`` at ss_hot, 16.5 dB against 16 dB. The margin is small.
   * - B5
     - medium
     - With nodes a and b at vdd in the 5.2 GHz state, -22 dBm at ff cold put 1.6 V across the gate
       oxide of the off switch.
     - Nodes a and b sit at half the supply in the 5.2 GHz state, from the divider that feeds the
       sw_bias inverter.
     - The peak device voltage print comes with the transistor P1dB transient, a later part.
   * - C1
     - not a fault as computed
     - The report's drain-noise term was four times too large. With the right term the noise figure
       at 5.25 GHz is about 2.5 dB.
     - Kept from it: the noise budget per band, the mixer load noiseless in the noise benches,
       and the compression ceiling on gain.
     - noise24 and noise52 at every corner (highest 3.25 dB at ff_hot).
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
