corduo datasheet
================

corduo is a band-switched low-noise amplifier for the 2.4 GHz and 5.2 GHz WLAN bands on IHP
SG13G2, built from sg13_lv devices at 1.2 V. It is a differential cascode with inductive source
degeneration and one tuned tank. A bank of cap_cmim capacitors, switched by sg13_lv NMOS
devices, moves the tank between the two bands, so only the selected band is amplified and a
strong signal in the other band sees no gain. In the 5.2 GHz state a series trap across the
outputs, a 9 nH coupled inductor pair in series with a cmim pair switched at its virtual ground,
is closed and tuned near 2.36 GHz, so the 2.4 GHz band is notched there as well as left
untuned. In the 2.4 GHz state the trap is open with its nodes at half the supply. The input match is dual-tuned and fixed at 100 ohm
differential, so you need no matching network of your own. An enable input powers corduo down
between frames and wakes it within a defined time.

::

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

The three blocks of transistors, the core (input pair, cascodes, switch bank and trap row), the bias mirror
and the switch driver, are drawn, DRC and LVS clean, and every transistor figure in this datasheet
is simulated with all three extracted.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - RF input at the package pins, 100 ohm differential, AC coupled inside
   * - out_p, out_n
     - output
     - tank nodes on chip, wired straight to the mixer input, DC near vdd
   * - band_sel
     - input
     - CMOS level, 0 selects the 2.4 GHz band and 1 selects the 5.2 GHz band
   * - enable
     - input
     - CMOS level, 1 amplifies and 0 powers down
   * - iref
     - input
     - 100 uA reference current into the bias mirror, drawn from vdd, and it may stop in power-down
   * - vdd
     - supply
     - supply at the package pin
   * - vss
     - ground
     - package ground

Operating conditions
--------------------

Every figure below holds over these conditions. The benches connect to the package pins, because
the bond wires of the RF inputs, supply and ground are inside ``corduo``.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply at vdd
     - 1.08 V to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 C to 85 C, 27 C typical
   * - Reference current
     - 100 uA into iref, drawn from vdd
   * - band_sel
     - 0 V selects 2.4 GHz and vdd selects 5.2 GHz, driven through 50 ohm with a 100 ps edge in the benches
   * - enable
     - vdd amplifies and 0 V powers down, driven through 50 ohm in the benches, held at vdd where a bench does not power down
   * - RF source
     - 100 ohm differential, two anti-phase 50 ohm sources (a bench balun)
   * - Load
     - the mixer input, 150 fF and 2 kohm to vdd on each output
   * - Inductors
     - lumped models with a Q of 10 at 2.44 GHz and 5.25 GHz, outside the drawn core: the tank (2.5 nH a side, halves coupled with k = 0.5), the degeneration (0.28 nH a side), Lg1 (1.9 nH) and Lg2 (3.67 nH)
   * - Bond wires
     - 1 nH with a Q of 10 on each RF input, on vdd and on vss
   * - Pads
     - an estimated 50 fF to vss on each RF input, because the kit's bondpad model carries no capacitance
   * - ESD
     - none modelled

The corners are those of the specification's lock. The slow corners take the kit's worst-case
resistors and capacitors and the fast corners its best-case ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.2 V
     - 27 C
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
   * - ff_hot
     - ff
     - 1.08 V
     - 85 C

Results
-------

The figures come from ``signoff run signoff/corduo.toml`` in ``.ci/run`` on a clean clone of the
commit ddabcc0, the run whose results the README gives. The typical
column is the tt corner and the worst column names the corner that gave it. A row held at tt
alone has no worst figure. Every row holds at every corner unless the table says otherwise.

The view says what was simulated. "Extracted blocks" means ``lna_core``, ``bias_mirror`` and
``switch_driver`` drawn by their scripts under layout/ and extracted by Magic with capacitance
only, ``input_match`` as its schematic, the inductors as the lumped models and the pads as the
estimate above.
signoff's own tables for ``signoff/corduo.toml`` label every figure "schematic", which is not the
view that was simulated. That label is listed in ``signoff/pending`` as a fault of the tool.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Typical
     - Worst
     - Worst corner
     - View
     - Run
   * - gain_2g4
     - gain over 2.40 to 2.48 GHz
     - at least 16 dB
     - 20.59 dB
     - 17.58 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_5g2
     - gain over 5.15 to 5.35 GHz
     - at least 14 dB
     - 18.58 dB
     - 16.60 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - nf_2g4
     - noise figure over 2.40 to 2.48 GHz
     - at most 5.0 dB
     - 2.66 dB
     - 3.50 dB
     - ff_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - nf_5g2
     - noise figure over 5.15 to 5.35 GHz
     - at most 5.0 dB
     - 2.33 dB
     - 2.88 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - isolation_2g4
     - 2.4 GHz state, in-band gain less gain at 5.25 GHz
     - at least 10 dB
     - 26.06 dB
     - 23.57 dB
     - ff_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - isolation_5g2
     - 5.2 GHz state, in-band gain less gain at 2.44 GHz
     - at least 10 dB
     - 21.08 dB
     - 18.31 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - s11_2g4
     - S11 over 2.40 to 2.48 GHz
     - at most -6 dB
     - -15.61 dB
     - -13.49 dB
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - s11_5g2
     - S11 over 5.15 to 5.35 GHz
     - at most -6 dB
     - -15.80 dB
     - -11.88 dB
     - ff_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - p1db_2g4
     - input 1 dB compression at 2.44 GHz, 2.4 GHz state
     - at least -22 dBm
     - -15.50 dBm
     - -16.62 dBm
     - ss_cold
     - model, fitted to the extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - supply_power
     - idle supply power, the larger of the two states
     - at most 14 mW
     - 11.87 mW
     -
     - tt only
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - function_typical
     - bandswitch margin of gain and isolation over their limits
     - at least 0 dB
     - 4.07 dB
     -
     - tt only
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - function
     - the same margin at every corner
     - at least 0 dB
     - 4.86 dB
     - 2.10 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - stability_k
     - least Rollett K, 0.1 to 20 GHz
     - at least 1
     - 1.31
     - 1.22
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - stability_delta
     - largest delta, 0.1 to 20 GHz
     - at most 1
     - 0.996
     - 0.996
     - every corner
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - stability_ringdown
     - ring-down drop after current kicks
     - at least 0 dB
     - 60 dB
     - 60 dB
     - every corner
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - stability_settling
     - ring-down responses that did not settle
     - at most 0
     - 0
     - 0
     - every corner
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_2g4_mismatch
     - 2.4 GHz gain, 12 mismatch samples
     - at least 16 dB
     -
     - 20.43 dB
     - tt
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_5g2_mismatch
     - 5.2 GHz gain, 12 mismatch samples
     - at least 14 dB
     -
     - 18.46 dB
     - tt
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_2g4_mismatch_hot
     - 2.4 GHz gain, 12 mismatch samples at ss_hot and ff_hot
     - at least 16 dB
     -
     - 17.47 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_5g2_mismatch_hot
     - 5.2 GHz gain, 12 mismatch samples at ss_hot and ff_hot
     - at least 14 dB
     -
     - 16.51 dB
     - ss_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - settle_powerup
     - power-up until the 2.4 GHz gain is within 0.5 dB
     - at most 200 ns
     - 73 ns
     - 103 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - settle_to_5g2
     - band change until the 5.2 GHz gain is within 0.5 dB
     - at most 200 ns
     - 48 ns
     - 80 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - settle_to_2g4
     - band change until the 2.4 GHz gain is within 0.5 dB
     - at most 200 ns
     - 62 ns
     - 100 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_mid_powerup
     - sw_bias within 5% after power-up
     - at most 200 ns
     - 50 ns
     - 79 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_nodes_powerup
     - switch nodes within 5% after power-up
     - at most 200 ns
     - 56 ns
     - 85 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_mid_change
     - sw_bias within 5% after a change into 5.2 GHz
     - at most 200 ns
     - 49 ns
     - 49 ns
     - tt
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_nodes_change
     - switch nodes within 5% after a change into 5.2 GHz
     - at most 200 ns
     - 57 ns
     - 94 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_junction
     - least switch-node voltage under -22 dBm at 5.25 GHz
     - at least 0 V
     - 0.234 V
     - 0.196 V
     - ff_hot
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - offbias_oxide
     - largest voltage across the off switch's oxide, same tone
     - at most 1.32 V
     - 0.863 V
     - 0.971 V
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - trap_junction_change
     - least voltage of either trap node over vss while the trap is open, after a change into 2.4 GHz under -22 dBm at 2.44 GHz
     - at least 0 V
     - 0.103 V
     - 0.103 V
     - tt
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - trap_oxide_change
     - largest voltage across the open trap switch's oxide, same change
     - at most 1.32 V
     - 0.974 V
     - 1.058 V
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - trap_junction_tone
     - least trap-node bias less its peak swing under -22 dBm at 5.25 GHz in the 2.4 GHz state, from ac24's transfer
     - at least 0 V
     - 0.482 V
     - 0.422 V
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - driver_current
     - static current of switch_driver
     - at most 0.15 mA
     - 0.113 mA
     -
     - tt only
     - extracted switch_driver alone
     - ``signoff run signoff/corduo.toml``
   * - model_agreement
     - model against transistors, band-centre gain
     - at most 1 dB
     - 0.23 dB
     - 0.23 dB
     - tt
     - model and extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - model_fit
     - worst error of the model's fit to the transistor blocks
     - at most 5%
     - 2.30%
     - 3.10%
     - ss_cold
     - model and extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - model_wake_agreement
     - model's wake-up into the 2.4 GHz state against the transistors'
     - at most 1%
     - 0.10%
     - 0.13%
     - ff_cold
     - model and extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - standby_current
     - current into vdd with enable low, iref fed beside it, at 1.08, 1.2 and 1.32 V
     - at most 10 uA
     - 0.031 uA at 1.2 V
     - 0.70 uA
     - ff_hot, 1.32 V
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - wake_2g4
     - enable rising until the 2.4 GHz gain is within 0.5 dB
     - at most 200 ns
     - 83 ns
     - 99 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - wake_5g2
     - enable rising until the 5.2 GHz gain is within 0.5 dB
     - at most 200 ns
     - 81 ns
     - 90 ns
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - gain_off
     - gain in power-down at 2.44 and 5.25 GHz, either band_sel
     - at most -10 dB
     - -47.5 dB
     - -46.0 dB
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - wake_junction
     - least switch-node voltage while waking into 5.2 GHz under -22 dBm at 5.25 GHz
     - at least 0 V
     - 0.255 V
     - 0.205 V
     - ss_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - wake_oxide
     - largest voltage across the off switch's oxide, same wake-up
     - at most 1.32 V
     - 0.888 V
     - 1.008 V
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - trap_junction_wake
     - least voltage of either trap node over vss while the trap is open, after a wake-up into 2.4 GHz under -22 dBm at 2.44 GHz
     - at least 0 V
     - 0.097 V
     - 0.097 V
     - tt
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - trap_oxide_wake
     - largest voltage across the open trap switch's oxide, same wake-up
     - at most 1.32 V
     - 0.978 V
     - 1.071 V
     - ff_cold
     - extracted blocks
     - ``signoff run signoff/corduo.toml``
   * - core_gain_2g4
     - gain over 2.40 to 2.48 GHz, the drawn core's own configuration
     - at least 16 dB
     - 20.59 dB
     - 17.58 dB
     - ss_hot
     - extracted lna_core, other blocks schematic
     - ``signoff run signoff/lna_core.toml``
   * - bias_gain_2g4
     - gain over 2.40 to 2.48 GHz, the drawn bias mirror's own configuration
     - at least 16 dB
     - 19.86 dB
     - 17.17 dB
     - ff_hot
     - extracted bias_mirror, other blocks schematic
     - ``signoff run signoff/bias_mirror.toml``
   * - driver_gain_5g2
     - gain over 5.15 to 5.35 GHz, the drawn switch driver's own configuration
     - at least 14 dB
     - 18.08 dB
     - 16.17 dB
     - ff_hot
     - extracted switch_driver, other blocks schematic
     - ``signoff run signoff/switch_driver.toml``

The stretch goals are printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Goal
     - Typical
     - Worst
     - Worst corner
     - Met
   * - nf_2g4_stretch
     - noise figure at most 3.5 dB, tt only
     - 2.66 dB
     -
     - tt only
     - yes
   * - isolation_2g4_stretch
     - isolation at least 15 dB
     - 26.06 dB
     - 23.57 dB
     - ff_hot
     - yes
   * - isolation_5g2_stretch
     - isolation at least 15 dB
     - 21.08 dB
     - 18.31 dB
     - ss_hot
     - yes

The 5.2 GHz state meets its isolation goal with the cross-band trap closed. Before the trap it
read 13.40 dB at worst, because a single Q-10 tank at 5.25 GHz falls only 18 dB to 19 dB at
2.44 GHz and the input stage delivers 4.2 dB to 4.8 dB more current there. The design notes give
that analysis, from ``signoff sim records/corduo_records.toml isolation`` at every corner, and
the trap's tuning at both cmim corners.

Power-down
----------

Set enable low to power corduo down. The 100 uA reference into iref may keep running or stop in
power-down, if you start it again no later than enable. The bias
mirror then cuts its copies from iref and holds vg1 and vcas at vss, and the switch driver holds
the 2.4 GHz state with its dividers cut and the trap closed, so the supply carries only leakage.
You may change band_sel while corduo is powered down. When enable rises, corduo takes the state
that band_sel selects, with the switch nodes charged before the switches open, so a -22 dBm
signal at 5.25 GHz may be present through the wake-up. A wake-up into 2.4 GHz charges the trap's
nodes to half the supply before the trap opens, so a -22 dBm signal at 2.44 GHz may be present
through it too.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Worst
     - Worst corner
     - Bench
   * - standby current into vdd, iref fed beside it
     - 0.031 uA at 1.2 V
     - 0.70 uA
     - ff_hot, 1.32 V
     - standby
   * - wake-up time into the 2.4 GHz state
     - 83 ns
     - 99 ns
     - ss_cold
     - wake24
   * - wake-up time into the 5.2 GHz state
     - 81 ns
     - 90 ns
     - ss_cold
     - wake52
   * - gain in power-down at 2.44 and 5.25 GHz
     - -47.5 dB
     - -46.0 dB
     - ff_cold
     - offgain
   * - S11 in power-down, 2.40 to 2.48 GHz
     - -3.9 dB
     - -3.0 dB
     - ff_cold
     - offgain
   * - S11 in power-down, 5.15 to 5.35 GHz
     - -0.92 dB
     - -0.92 dB
     - every corner
     - offgain

The wake-up time is the defined figure of the mode: from enable rising, after a long power-down,
until the selected band's gain stays within 0.5 dB of its settled value, from 2 ns fits of two
-40 dBm tones. Allow 200 ns, the limit that every corner meets. The standby current is the
largest of an operating point with enable low and of transients 2 us after a supply ramp and
2 us after entry from the 5.2 GHz state, at 1.08, 1.2 and 1.32 V at every corner. Leakage is
largest at ff, 1.32 V and 85 C. In power-down the input is not matched, and the 5.2 GHz band
reflects nearly all of its power. Every figure comes from the run named under Results, with the
three blocks extracted and the reference running through power-down.

A stopped reference adds little to the wake-up. The wake-up record with the reference stopped
starts from an operating point with enable low and iref at 0, and steps iref from 0 to 100 uA
together with enable through an ideal source with a 1 ns edge. It is timed as wake24 is, beside a
wake24 run on the same circuit at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up into the 2.4 GHz state, reference stopped
     - Same, reference running (wake24)
     - Supply current in power-down, reference stopped
   * - tt
     - 82.03 ns
     - 80.24 ns
     - 0.02754 uA at 1.2 V
   * - ss_hot
     - 77.38 ns
     - 75.58 ns
     - 0.05868 uA at 1.08 V
   * - ss_cold
     - 99.33 ns
     - 99.07 ns
     - 0.0009 uA at 1.08 V
   * - ff_cold
     - 74.49 ns
     - 72.56 ns
     - 0.0427 uA at 1.32 V
   * - ff_hot
     - 61.49 ns
     - 59.49 ns
     - 0.5864 uA at 1.08 V

These figures come from ``make wake-reference-record`` on a2f43c6, outside CI, on the first cut of
the cross-band trap, with lna_core and switch_driver simulated from their schematics and
bias_mirror extracted, so they are not those of the run named under Results. The supply current
with the reference stopped is that of the operating point, at the corner's supply. No run covers a
reference that starts later than enable.

Curves
------

``scripts/datasheet.py`` draws these plots from the output of the runs themselves, through the
project's ``measure`` package, and checks each in-band figure that it computes against the one
that signoff wrote in the run's ``spec/values.csv``. The plots below were drawn from the whole run
of ``signoff run signoff/corduo.toml`` in ``.ci/run`` on a clean clone of commit ddabcc0, the run
that the results above come from, with ``make datasheet RECORDS=required`` and DATASHEET_RUN set
to that clone's build/signoff/corduo. You can also draw them from ``signoff sim`` runs of ac24,
ac52, noise24 and noise52, one a bench and corner, with the command named::

    signoff sim signoff/corduo.toml BENCH --corner CORNER --samples 0 --out build/ds/BENCH_CORNER
    make datasheet DATASHEET_RUN="build/ds/*_*" DATASHEET_COMMAND="signoff sim signoff/corduo.toml"

Their in-band figures equal those of the results table to the digits given there. ``make
datasheet`` with no folder draws from the whole run that ``make signoff`` leaves in
build/signoff/corduo. Each plot names the command and commit of its run and the view at its foot. The solid curves
are at tt, and the dashed ones at the corner that is worst for that state's figure, chosen by the
script from the five corners. The dotted lines are the specification's limits over each band.

.. image:: datasheet_gain.png
   :alt: gain against frequency in both band states

The gain is the differential output voltage over the source EMF. At ss_hot both states lose most
gain. In the 5.2 GHz state the closed trap notches the response near 2.3 GHz. Below the notch the
trap is capacitive and tunes the tank to a second peak near 2.0 GHz, 9 dB at tt, which lies
outside both bands and 10 dB under the 5.2 GHz band's gain.

.. image:: datasheet_noise.png
   :alt: noise figure against frequency in both band states

The noise benches sweep each band with a margin either side, so the noise figure is shown over
that sweep alone. The source is at 290 K and the mixer load's own noise is left to the mixer.

.. image:: datasheet_s11.png
   :alt: input match in both band states

Because the match is fixed, S11 shows both resonances in either state.

Compression
-----------

The compression row is judged on the Verilog-A model (``model/corduo.va``), whose parameters the
model bench fits at each corner to the gm stage, input match and whole circuit with the core
extracted. Its headroom term is fitted to a short large-signal sweep of the gm stage at 2.44 GHz,
with each output carrying the swing that the tank gives. On the model, the input P1dB at 2.44 GHz
in the 2.4 GHz state is -14.75 dBm at tt and -16.20 dBm at worst, at ss_cold. The transistor
record ``make p1db-record`` gives -14.95 dBm at tt and -15.59 dBm at ff_hot, where the model reads
-14.75 dBm and -15.32 dBm, so the model lies 0.20 dB and 0.27 dB above the transistors (the
record's run on commit ba5d225). The 1 dB point is set by the cascodes running out of headroom at
the negative peak of the output. That record was run before the bias mirror and the switch driver were
drawn, with the core alone extracted and the mirror's earlier 5 um fingers, which gave 3.6% more
core current, and it has not been run again since. The blocker record below dates from the same
commit.

.. image:: datasheet_compression.png
   :alt: gain at 2.44 GHz against input power, model and transistors, tt

The curves are the model bench's power sweep and the transistor record, both at tt, from the
``make p1db-record`` run on commit ba5d225. In the 5.2 GHz state the transistors compress by 1 dB at -15.83 dBm at tt
and -16.17 dBm at ff_hot.

Keep the input under -22 dBm in the 5.2 GHz state. Up to that power every recorded device voltage
is under 1.32 V. Above about -16 dBm at tt the off switch sees more than 1.32 V from gate to drain,
and above about -20.6 dBm the cascode sees more than 1.32 V from drain to source.

Blocker desensitisation
-----------------------

In the 2.4 GHz state a strong 5.25 GHz signal reaches the gates through the dual-tuned match and
compresses the gm stage, even though the tank gives it no gain. ``make blocker`` sweeps that
blocker on the model at tt against a -40 dBm tone at 2.44 GHz. The tone loses 1 dB of gain at a
blocker of -9.21 dBm on the model. One transistor run at -9.01 dBm loses 1.46 dB where the model
loses 1.05 dB, so the transistors' 1 dB point lies about 0.5 dB lower, near -9.7 dBm.

.. image:: datasheet_blocker.png
   :alt: gain drop of a 2.44 GHz tone against the power of a 5.25 GHz blocker, model, tt

The curve is from the ``make blocker`` run on commit ba5d225. Beyond about -7 dBm the model's gate
swing passes the range of its fitted cubic, so that part of the curve is an extrapolation.

In the 5.2 GHz state, with the trap closed, a 2.44 GHz blocker against a -40 dBm tone at 5.25 GHz
takes 1 dB of gain at -12.99 dBm on the model at tt. One transistor run at -13.0 dBm loses
1.59 dB, and 1.86 dB on the design before the trap. These are the two benches that ``make
blocker`` runs for that state, run by ``signoff sim`` on the circuit of bb0fa58 (design notes,
"Blocker in the 5.2 GHz state").

S-parameters
------------

``make sparams`` writes the single-ended four-ports build/sparams/corduo_2g4_CORNER.s4p and
corduo_5g2_CORNER.s4p at each of the five corners, with the three drawn blocks extracted, in about 20 s. Each
file's header names its corner (the device, resistor and capacitor corners, the supply and the
temperature), the view and the command and commit of the run that made it. Ports 1 and 2 are rf_p and rf_n at the package pins
and ports 3 and 4 are out_p and out_n at the tank nodes, each referenced to 50 ohm. The bond wires
and the mixer load are inside the device, so you leave the outputs open to get the application's
gain. The files ending in _differential.s2p are the matching two-ports, the input pair and the
output pair each referenced to 100 ohm.

Behavioural model
-----------------

You can put corduo into a receiver simulation as a Verilog-A model in place of its transistors.
The model needs no file of the kit, and it runs far faster than the transistor circuit (in ``make
blocker`` on commit ba5d225 the sweep of 31 powers took 3.0 s of CPU on the model, and one
transistor point of it 218 s). Compile ``model/corduo.va`` with OpenVAF (``make model`` writes
build/model/corduo.osdi), then load the compiled file into ngspice before your netlist is read,
either with a line in your .spiceinit::

    osdi /path/to/corduo/build/model/corduo.osdi

or in the control section of your deck, where a relative path is taken from the deck's folder::

    .control
    pre_osdi build/model/corduo.osdi
    .endc

The fitted parameters are in ``model/corduo.lib``, one section for each corner of the
specification. Every section names its model card ``corduo_model``, so you choose a corner by the
section's name alone. ngspice takes the path of a .lib line from your deck's folder, as it
does that of pre_osdi. Instances of a compiled model begin with N, and the ports are in the order
of the table below::

    .lib model/corduo.lib tt
    Ncorduo rf_p rf_n out_p out_n band_sel enable iref vdd vss corduo_model

.. list-table::
   :header-rows: 1

   * - Port
     - Order
     - Connect it as for the transistor circuit
   * - rf_p, rf_n
     - 1, 2
     - the RF input at the package pins, 100 ohm differential
   * - out_p, out_n
     - 3, 4
     - the mixer input, DC at vdd
   * - band_sel
     - 5
     - 0 V for the 2.4 GHz band, vdd for the 5.2 GHz band
   * - enable
     - 6
     - vdd to amplify, 0 V to power down
   * - iref
     - 7
     - 100 uA drawn from vdd
   * - vdd
     - 8
     - supply
   * - vss
     - 9
     - ground

``make model-params`` writes the file. It runs the model benches ``model`` and ``model_wake``
(``model/bench.py``) at each corner, which fit the parameters to the transistor blocks with
``lna_core`` extracted, the second adding the lag's time constant, and it
writes beside each section the corner's supply, temperature and device corner, the transistors'
and the model's gain and S11 at 2.44 GHz in the 2.4 GHz state and at 5.25 GHz in the 5.2 GHz
state, the rows that the run missed, and the command and commit of the run. The test
tests/test_model_lib.py simulates the tt and ff_hot sections from this file alone, and holds their
band-centre gains within the specification's 1 dB of the transistors' figures beside them.

Each section is named after a corner of the table under Operating conditions, and is fitted at
that corner's supply, temperature and device corner.

The model holds each side as the half circuit of the differential mode. It has the bond wire, pad,
Lg1, Cg and Lg2 as lumped elements with the Q-10 loss, the input device's gate resistance, Cgs and
Cgd, the source's capacitance and the degeneration inductor, a drain current with its cubic term
times a headroom factor of the output voltage, the cascode's delay, the stack's output admittance,
a lossy reverse coupling, and the tank of each state, which band_sel selects. A lagged copy of
enable, whose time constant is fitted to the transistor wake-up at each corner, scales the drain
current and the supply current, and in power-down the model holds the 2.4 GHz tank as the switch
driver does. Every resistive element and the drain carry white noise, so you can run a noise
analysis on it. The model draws the fitted supply current from vdd when enabled, and takes iref to
vss through a resistor fitted to the reference's voltage.

Keep these limits in mind when you use it.

* A section is fitted at its corner's supply and temperature. Set your supply and temperature to
  those of the section, because the model's gain does not follow the supply, and the temperature
  moves only the thermal noise of its resistive elements. To simulate another condition, take the
  nearest section.
* Each side is the half circuit of the differential mode, so the model amplifies a common-mode
  signal as it does a differential one. Drive it differentially, and do not read its common-mode
  gain or rejection.
* A change of band_sel takes effect at once. The transistor circuit's driver charges the switch
  nodes first and settles within the times of the results table, which the model does not show.
* In the run named under Results, the model's gain in power-down reads 2.5 dB to 5.0 dB above the
  transistors', so it overstates the signal that passes a powered-down corduo.
* Its compression comes from the fitted cubic and headroom terms. The compression section compares
  its P1dB with the transistor record, and the blocker section gives the power beyond which its
  gate swing leaves the fitted range.
* It has no mismatch, no ESD device and no kit device, so it does not replace the transistor
  circuit for sign-off.

Layout
------

Each drawn block comes from a short script under layout/ that places the kit's PCells and draws
the wiring, and each is checked in a configuration of its own: no violation of the kit's KLayout
DRC deck, LVS matched by Magic and Netgen, and one locked gain row with that block extracted.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Picture
   * - lna_core
     - 96 um by 259.2 um
     - .. image:: lna_core_layout.png
          :alt: lna_core layout
   * - bias_mirror
     - 75.2 um by 127.9 um
     - .. image:: bias_mirror_layout.png
          :alt: bias_mirror layout
   * - switch_driver
     - 118.2 um by 31.8 um
     - .. image:: switch_driver_layout.png
          :alt: switch_driver layout

The core is mirrored about one vertical axis, with the switch bank in one column of ten rows over
the input pair and cascodes and the trap row above it, drawn like a unit. In the bias mirror the diode and feed units of each pmos mirror are
interdigitated as single 50 um fingers, the reference, sink and vcas sink stand in one
common-centroid row, and the four replica devices stand together, each row with a dummy at both
ends. In the switch driver the two dividers' four rhigh resistors lie side by side in one orientation
between dummies, so that sw_bias and trap_bias stay at half the supply under a gradient.

Notes
-----

The pad capacitance is an estimate, because the kit's bondpad model has none. No ESD device is
modelled, so you must add the capacitance of your own protection to the pad's and check the
match again.

Every inductor, including the tank, the degeneration and the bond wires, is a lumped model with
a Q of 10 in both bands. Magic extracts no inductance, so the drawn core holds no inductor. A real
winding with another Q moves the gain and noise figure.

After power-up and after each change of band, allow the settling times of the results table
before you trust the gain. A -22 dBm signal at 5.25 GHz may be present through a change into the
5.2 GHz state, because the driver charges the switch nodes to half the supply before it opens the
switches. The rows offbias_junction and offbias_oxide hold under that tone, and wake_junction and
wake_oxide hold it through a wake-up into the 5.2 GHz state.
