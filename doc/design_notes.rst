Design notes
============

Each note below is a failure met while building corduo, with its cause and its fix. The first
part covers the first transistor version, the second the closing of the corners and the drawn
core. Figures name the run that made them. "signoff sim" means ``signoff sim
signoff/corduo.toml BENCH --corner CORNER --samples 0`` on the schematic, unless the note says the
core was extracted. A "scratch copy" is a copy of the
project with one change, run the same way and not kept. A "block bench" is a short ngspice deck of
one block at one corner, run while the block was designed and not kept in the project.

Switch unit off capacitance
---------------------------

The one-unit sweep (``make offcap``, tt, 27 C) drives nodes a and b of one switch in anti-phase
with the gate at the virtual ground and the nodes at 0.6 V. With the bank's 2.6 um fingers it
printed these values.

======== ========== ============================ ===================
fingers  width, um  off-state node cap, fF/um     Ron W, ohm um
======== ========== ============================ ===================
2        5.2        0.72                          648
4        10.4       0.64                          648
6        15.6       0.61                          648
8        20.8       0.59                          648
12       31.2       0.58                          648
======== ========== ============================ ===================

The plan assumed 0.5 fF/um and a Ron W of 500 to 600 ohm um. Both are worse in the kit's
models, so the bank cannot reach an on-state Q of 25 and hold 95 fF off at the same time. The bank
uses six fingers of 2.6 um a unit, for an on-state Q near 18 at tt.

The 5.25 GHz state tuned low
----------------------------

With 21.2 um switches and a 10 fF trim, the 5.2 GHz state peaked at 5.07 GHz instead of 5.25 GHz
(ac52, signoff sim, tt). The cascode drain brings about 100 fF a side, not the 70 fF of the plan's
budget, and the switches brought more than the 0.5 fF/um assumed. The switches were cut to
15.6 um a unit and the trim to 6.3 fF, which centres the state at 5.22 GHz. The cost is the
bank's on-state Q and about 0.6 dB of 2.4 GHz gain (ac52 and ac24, signoff sim, tt: 2.4 GHz gain
20.2 dB before and 19.6 dB after).

Bank node resistors
-------------------

A first bank used 15 kohm node resistors, chosen so that the nodes settle within 20 ns of a band
change. In the off state each node follows the tank through its cmim, so the sixteen resistors
sit almost across the tank, and the bank's off-state Q was 6.6 (block bench of eight units, tt). The resistors are now
100 kohm, which costs about 0.2 dB at 5.25 GHz (ac52, signoff sim, tt: 21.9 dB with 200 kohm,
21.7 dB with 100 kohm). The nodes then settle with a 19 ns time constant, so the bandswitch
bench fits each state over its last 40 ns of 200 ns and 100 ns.

Bandswitch run void at first
----------------------------

With the windows 40 ns after the supply ramp, the tone fit of the 2.4 GHz state left a residual
only 4.6 dB under the smaller tone, and the run was void (bandswitch, signoff sim, tt, on a scratch
copy whose driver and bias were still stand-ins). Fits of 20 ns windows of that run showed the gain
still rising from 10.7 dB to 17 dB. Two slow nodes caused it. The bias filters
settle in about 50 to 70 ns, and at power-up the cmim couples the rising output onto nodes a and b,
which leaves the switches with a low gate drive until their resistors discharge the nodes. The
windows now start 160 ns after the ramp, and the residual is over 40 dB under the smaller tone
(bandswitch, signoff sim, tt).

Common-mode K below 1
---------------------

The first stability run gave a common-mode K of -0.38 at 3.99 GHz with the low-loss inductors,
and the common-mode output reflected more than it received (stability, signoff sim, tt, on the
scratch copy with the stand-in driver). The
differential K was above 3. Shrinking the ground bond wire to 10 pH in a scratch copy brought the
common-mode K to 4.3, so the cause is the one ground wire that both sides share: common-mode
current through it moves the sources of the input pair. A 50 ohm or 200 ohm resistor in each
cascode gate made it worse, because such a resistor is seen by the differential mode too.

The fix damps the common mode alone, at three points where the differential mode has a virtual
ground: 120 ohm in series with the vg1 filter cap, 30 ohm in series with the vcas cap, and 5 ohm
in the tank's centre tap. The least K over both states, both inductor variants and both modes is
now 1.10, at ff, 1.32 V, -40 C, near 1.3 GHz (stability, signoff sim at each corner). That
margin is small, and the next change to the supply or ground network should look at it first.

Ring-down started from a failed operating point
-----------------------------------------------

In the 5.2 GHz state the ring-down transient began with out_p at 0.025 V and the run was not
quiet before its first kick (stability, signoff sim, tt). The operating point of that transient started from the end of the
previous one, failed to converge, and ngspice went on from a transient operating point without an
error. The deck now resets the circuit before each state. A second fault was a timestep too small
at the output ports, where a 1 F blocking cap was left on a lifted port; the caps now drop to 1 aF
for the ring-down.

Noise contributions missing
---------------------------

The noise benches first failed with no vector onoise_rsource_p. ngspice writes the contribution of
each noise source only when the noise command is given points per summary, so both decks end the
command with 1. A check that the kit's resistors contribute was run on the noise24 netlist at tt, printing each
source's contribution: the rppd of
the vg1 filter shows body thermal noise, so the figure counts poly resistor noise.

Bias replica and headroom
-------------------------

A plain diode replica of M1 runs at 0.55 V of drain voltage against the 0.29 V of M1, and at
l = 0.13 um that made the core current 15% low (block bench of the mirror with one core side, tt:
3.42 mA, against 3.90 mA with the fix). The replica's drain now sits 0.24 V below its gate
through an rppd. The cascode replica had first been drawn for a 160 um cascode; it is now one
2.6 um finger of the 104 um cascode, at the same current density.

At ss, 1.08 V, 85 C the PMOS that feeds the cascode replica has 0.12 V across it against a
saturation voltage of 0.15 V, so that branch carries 89 uA instead of 100 uA, and M1 keeps 65 mV
of drain voltage over its saturation voltage (an operating point of the ac24 netlist that
``signoff run signoff/corduo.toml`` wrote for ss_hot). The
rows pass there, but this is the tightest bias margin of the design.

Ring-down figure and quiet window
---------------------------------

Two faults were found in the ring-down measurement while its tests were written. The window that
checks the circuit is quiet before a kick ended exactly at the kick, so it took the kick's first
sample as noise; it now stops a thousandth of its length early. A response that dies into the
simulator's rounding had a last-window peak of exactly zero, which has no value in dB; a last peak
under the settling floor now counts at the floor, so such a response reads 60 dB.

Post scripts against a planned interface
----------------------------------------

The first post scripts were written before the measurement package and called it with other
names and arguments: a scalar EMF where the gain takes one value per point, and two ring-down
helpers by other names. Each failed its first signoff sim at tt with a non-zero exit, so no figure
was taken from them. They now call the package as it is, and the wrapper that turns a measurement
error into a void run is shared in ``measure.post``.

One-unit sweep ran once
-----------------------

The first one-unit deck stepped its finger count in a while loop over a vector, which the first
analysis replaced, so it printed one line for one width. The deck now loops over the counts with
foreach and keeps each value in a variable.

Supply kick was a voltage step
------------------------------

The ring-down first kicked the supply with a 50 mV step of the bench's source, where the row asks
for current kicks. It now injects a 2 mA, 100 ps current pulse into the on-chip supply, which moves
it by about 53 mV, and every response still settles (stability, signoff sim, tt).

Settling failures and bad input
-------------------------------

The stability post first counted every failed ring-down check as an unsettled response, so a bench
fault such as a run too short for its windows would have read as a circuit that does not settle.
Settling failures now raise their own error, which the post counts, and any other error voids the
run.

Closing the corners and drawing the core
========================================

The notes below come from the work that holds every row with margin over corners and mismatch,
repairs the benches, and draws ``lna_core``.

Core current under mismatch
---------------------------

The core current came from one 8 um replica of M1 carrying 100 uA, against 320 um and 3.8 mA
a side, so a few millivolts of mismatch between the replica and the pair moved the whole core.
Twelve tt samples of the power bench gave 7.96 to 10.31 mW, a supply current of 6.63 to
8.59 mA with a sigma of 9% (``signoff sim signoff/corduo.toml power --corner tt --samples 12`` on
the first circuit), and two of twelve ss_hot samples of ac24 fell under 16 dB. The bias now copies
the reference through long NMOS mirrors (l = 4 um) into PMOS units of 50 uA, and nine units feed
a replica of one core side at a tenth of its width, 450 uA, stacked under its own copy of M2 with
its gate at vcas, so the replica sees M1's drain voltage at every corner. The kit draws one length
error for each device whatever its area, so the replica is four separate 8 um devices rather
than one. Twelve tt samples now give 9.74 to 10.62 mA, a sigma of 2.6%, and the twelve ss_hot
samples of ac24 give 17.47 to 17.62 dB (schematic).

Mirror tracked the supply
-------------------------

With l = 2 um weak-inversion copies, the sink that feeds the replica carried 9% more at ff_cold
than at ss_cold, and the core current ran 7.96 to 9.21 mA over the corners (operating points of
the ac24 netlist at each corner, schematic). At l = 4 um the spread is 6%, and the core runs 8.72
to 9.77 mA.

Bias slow to settle
-------------------

The first PMOS units were 2 um long, so 50 uA slewed 16 pF of gate. vg1 was still 4 mV short at
160 ns, and the bandswitch residual rose to 24.2 dB under the smaller tone (bandswitch, signoff
sim, tt). Units of l = 1 um and a 100 uA sink settle within 80 ns, and the residual is 49.0 dB
under the smaller tone again.

Common-mode K after the current change
--------------------------------------

With the core at 4.7 mA a side and 0.28 nH of degeneration, the common-mode K fell to 1.09 at
1.34 GHz at ff_cold with the low-loss inductors (stability, signoff sim, ff_cold). The supply and
ground wires (2 nH) resonate there with the 7.3 pF decoupling. These scratch copies did not help.

========================== =======
change                      least K
========================== =======
vg1 damping 80 ohm          1.084
vg1 damping 180 ohm         0.978
vcas damping 60 ohm         1.067
vcas damping 15 ohm         1.104
vcas damping 7.5 ohm        1.111
vcas cap doubled            1.072
supply damping 25 ohm       1.085
========================== =======

A damping branch of 14.6 pF and 12 ohm, twice the decoupling, with a 7.5 ohm centre tap brought
the least K to 1.244 at ff_cold. The same damper with the old 5 ohm tap gave 1.154.

Gain at ss_hot bought by current
--------------------------------

Raising the core from 8.21 to 8.96 mA gave only 0.18 dB more 2.4 GHz gain at ss_hot (ac24, signoff
sim, ss_hot). The rest of the shortfall is the 2.4 GHz state peaking near 2.36 GHz there, where
the wcs cap puts it, so the least in-band gain sits 1.0 dB under the peak at the upper edge.
Shortening Lg1 from 2.33 nH to 1.9 nH moved the input match up, and the least ss_hot gain rose to
17.54 dB.

5.2 GHz gain near the ceiling
-----------------------------

With more current the 5.2 GHz state peaked at 22.91 dB at ff_cold, and without a change it would
have reached 23.42 dB (scratch copy, ac52, ff_cold, schematic), close to the 24 dB at which the
compression row fails. The trim first got an rppd in series, a loss that grows with frequency,
which took 0.6 dB off the 5.2 GHz state and 0.1 dB off the 2.4 GHz state. When the core was drawn
that trim was removed (see "5.2 GHz state detuned on the drawn core"), and the switch nodes' own
resistors, 40 kohm where they were 100 kohm, now give the loss. They load the tank only in the
5.2 GHz state, when the switches are off, and add no capacitance.

vcas headroom not raised
------------------------

The PMOS that feeds the cascode replica still has less than its saturation voltage across it at
ss_hot: 108 mV against 138 mV, where the first circuit had 121 mV against 149 mV (operating
point of ac24, signoff sim, ss_hot). At 1.07 V on chip the PMOS, M2's gate-source voltage and M1's
drain voltage share one budget, and lowering vcas by 30 mV would leave M1's drain at its saturation
voltage at ff_hot, where its margin is 29 mV. The margin was therefore left, and it now matters
less, because vcas no longer sets the core current: changing the replica's drain resistor by 10%
either way, about 25 mV on vcas, moved the ss_hot 2.4 GHz gain by 0.07 dB (scratch copies).

Switch driver too slow
----------------------

The off-state bias reached the switch nodes from a rhigh divider of 111 kohm a side and 7.5 pF,
with a time constant near 450 ns. A first redesign put a PMOS from that node to sw_bias. It had
only half the supply as gate drive, and at ss_cold the nodes took 354 ns to settle after a change
into 5.2 GHz (offbias, signoff sim, ss_cold, on that driver, which was not kept). The divider, now
5 kohm a side, drives sw_bias itself, and a PMOS cuts its 0.12 mA in the 2.4 GHz state.

Switches opened on discharged nodes
-----------------------------------

With the switches opening as soon as band_sel rose, the nodes sat near 0 V when the switch opened,
and the -22 dBm tone pulled them to -0.40 V, which forward-biases their junctions (offbias,
signoff sim, ff_cold, on the old and the intermediate driver). The driver now delays the turn-off
with a rhigh into a 1 pF cmim, so the nodes reach half the supply before the switches open. A
change into 2.4 GHz still turns the switches on at once.

Delay cut short after power-up
------------------------------

When the change into 5.2 GHz came 150 ns after power-up, the delay cap had not finished charging,
and at ss_cold the switches opened after 26 ns with a node at -0.254 V (offbias, signoff sim,
ss_cold, intermediate driver). A PMOS now charges the delay cap within a few nanoseconds whenever
band_sel is low, so every change gets the whole delay.

Oxide figure counted the on state
---------------------------------

The offbias oxide figure first read 1.306 V at ff_cold, which is the supply across a switch that
is on. The figure and the junction figure now start once the gate is under 10% of its level.

Noise source at 317 K
---------------------

``dtemp={16.85-temper}`` on the balun's resistors was tried first to put the source at 290 K. In
this ngspice the resistor then read 0 K in ``.noise``, and its operating-point parameters could
no longer be found. The balun's resistors are now noiseless, and the noise post adds the source's
290 K part from the gain of each side.

Bandswitch CPU time
-------------------

Three states at 9 ps steps took 61 s of CPU at tt on the schematic. Steps of 9.5 ps, still twenty
points a period of 5.25 GHz, and 220 ns states bring it to 55.7 s.

Core gain lost to the drawn gate wiring
---------------------------------------

On the first drawing core_gain_2g4 read 15.9957 dB at ss_hot (``signoff run
signoff/lna_core.toml --only spec``, on the bias of the first circuit). The input pair's drain
Metal2 crossed its gate bar, 12.3 fF of gate to drain, and drain_p carried 74 fF. The gate bar now
runs under the source, and Via1 is cut only near the strip ends, which gave 16.106 dB on the same
bias.

Extracted runs are slow
-----------------------

Magic extracts every finger as its own transistor, about 300 against the schematic's 30, so each
bench takes about ten times as long on the extracted core. Extracted stability took 6 min 32 s
of CPU at ff_cold against 33 s on the schematic, bandswitch 6 min 56 s at ss_hot, and offbias
more than its 4 minutes at tt, so each ran into its time-out. The ``minutes`` of stability,
bandswitch and offbias in ``signoff/corduo.toml`` are now 15, 20 and 15.

5.2 GHz state detuned on the drawn core
---------------------------------------

On the first drawing the 5.2 GHz state peaked at 4.78 GHz at tt and isolation_5g2 read 9.87 dB,
under its limit (ac52, signoff sim, tt, core extracted). Extraction found 67 fF on each output
where the schematic had estimated 40 fF, and 8.3 to 8.8 fF on each switch node, for which it had
estimated nothing. A narrower out column and shorter node wiring gave 4.87 GHz. Scratch copies of
the extracted netlist then showed where the rest came from: with the switch-node wiring removed
the peak moved to 5.24 GHz, with the out wiring removed to 5.10 GHz, and with a quarter of the
cascode fingers removed to 4.99 GHz. The state was re-centred in these steps, each peak from
ac52 at tt with the core extracted.

============================================================ ========
step                                                          peak, GHz
============================================================ ========
lossy trim drawn                                              4.88
cascodes cut from 104 to 78 um                                5.00
switches cut from six fingers to five                         5.08
cap plates' TopMetal1 as a strip under a 2.5 um out column    5.11
one Via1 at the outer end of each switch strip                5.14
trim removed, node resistors 40 kohm                          5.22
bank cmim 10.65 um square                                     5.23
riser 2.5 um wide                                             5.24
============================================================ ========

Each output now carries 37.8 fF of wiring and each switch node 5.6 to 5.9 fF. The switch-node
wiring is still about as large as the switch's own capacitance, because 2.3 fF of it is the
cmim's Metal5 bottom plate over the substrate.

Cascode cut starved M1's drain
------------------------------

With the cascodes cut to 78 um, M1's drain-source voltage at ss_hot fell from 0.225 V to 0.187 V
and gain_2g4 there from 17.14 dB to 16.77 dB (ac24, signoff sim, ss_hot, core extracted, and an
operating point of its deck). The vcas replica was still sized for the 104 um cascode, so it ran
below the new cascode's current density. It is now 1.7 um, at M2's density, which restored
0.215 V and 17.01 dB. The replica stack's own cascode copy stays at exactly a tenth of M2.

Five-finger switches cost gain at ss_hot
----------------------------------------

Cutting the switches to five fingers raised their on resistance and took gain_2g4 at ss_hot from
17.01 dB to 16.54 dB (same run). Removing the trim and shrinking the bank cmim to 10.65 um moved
the ss_hot state from 2.36 GHz to 2.38 GHz, nearer the band, and gave 17.13 dB. ff_hot fell from
17.89 dB to 17.65 dB in exchange.

Out pin wider than its column
-----------------------------

After the out column was narrowed to 2.5 um, its 3 um pin shape broke the kit's rule Pin.h
(``signoff run signoff/lna_core.toml --only drc``). The pin is now 2 um wide.

Planted fault stopped applying
------------------------------

The planted layout fault is a patch to the layout script, and once the trim's lines moved it no
longer applied, so the fault run could not plant it. The patch was made again against the new
lines, and LVS still catches it.

Off-state bias probes lost on the extracted core
------------------------------------------------

The offbias bench probed the switch nodes as ``xdut.xcore.xunit1.node_a``. Magic names an
unlabelled net by its place, and signoff names a labelled one by its label, so the extracted core
had no such net and every offbias figure was missing (offbias, signoff sim, tt, core extracted).
A label with the schematic's path cannot help, because a hierarchical name becomes one flat name.
The switch unit now takes its nodes and gate as ports, the core names them ``unit1_node_a`` and so
on, and the layout puts the same names on those nets, so the bench probes one name in both views.

Turn-off delay outlasted the tone run
-------------------------------------

The first delay used 116 kohm, about 80 ns at tt, sized against the node charging of the 100 kohm
node resistors. In the first whole run with the core extracted, the switch gate at ss_cold fell
only 150 ns after the change, at the very end of the offbias tone run, so the post found no open
switch and every offbias figure at that corner was void (``signoff run signoff/corduo.toml`` on a
clean clone). Two things were wrong. The node resistors had since gone to 40 kohm, so the nodes
charge with a time constant near 8 ns and the delay was far longer than it needed to be, and the
tone run stopped 150 ns after the change, short of the 200 ns that the band change is allowed. The
delay rhigh is now 58 kohm, about 40 ns at tt, the tone run goes on 200 ns past the change, and the
post refuses a run that ends less than 50 ns after the switch opens
(``tests/test_post_offbias.py``).

The model and its records
-------------------------

The notes below cover the Verilog-A model, ``model/corduo.va``, and its command bench ``model``
(``model/bench.py``), which simulates the gm stage, the input match and the whole circuit at each
corner through the files that signoff writes, with the core extracted, fits the model and
compares it with the transistors. "model run" means ``signoff sim signoff/corduo.toml model
--corner CORNER --samples 0``.

Model bench fed all-zero admittances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gm-stage deck chose its drive with ``if $port = gate``. ngspice's ``if`` compares
vectors, not words, so no branch was taken, every source kept a zero AC magnitude and every
admittance read zero (model run, tt). The deck now compares words with ``strcmp``.

Gm-stage fit misses and the gain error at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model had a gate resistance, Cgs and Cgd, a cascode delay, a reverse capacitance and an
output conductance and bank per state. Weighted entry by entry, its fit to the gm stage's
three-port admittances missed by 28%, all of it in the current into the source when the output
was driven, which the model had no path for. Weighted by row and column, the fit passed, but it
pushed the reverse capacitance to 8.7 fF to make up for the missing paths, and the model's
5.25 GHz gain at ss_cold read 0.71 dB under the transistors' (model run, ss_cold). The model now
has the stack's output admittance from the output to the source (0.15 to 0.21 mS and 1.1 fF), the
source's own capacitance to vss (about 83 fF at tt, which the fit had been folding into Cgs), and a
resistance of about 210 ohm in series with the reverse capacitance, which gives the reverse
coupling the real part that grows with frequency. Every entry is weighted by its own largest
value again. The fit now holds within 1.1% to 2.9%, and the band-centre gain error is at most
0.20 dB at every corner (model runs at the five corners).

Output conductance counted twice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The headroom term fitted to the DC sweep has a slope near the quiescent point, an output
conductance of about 0.33 mS a side, while the AC fit of the 2.4 GHz state's output found 0.18 mS
in all. Kept in both places, the conductance lowered the model's 2.44 GHz gain. The model then
took the out_slope part of the headroom term out at the quiescent point. It now takes the headroom
term's whole slope out there (see "Headroom fitted at 2.44 GHz"), and the output conductance comes
from the AC fit alone.

Headroom fitted short of the swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DC sweep of the output ran from 0.45 V to 1.6 V. At the model's 1 dB point each output
swings about 0.9 V, down to near 0.2 V, so the knee was extrapolated. The sweep then ran from
0.1 V to 2.2 V and the fit took all of it. The headroom term now comes from a large-signal sweep
at 2.44 GHz instead (see "Headroom fitted at 2.44 GHz").

Model power sweep stopped at -8 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's sweep to -6 dBm stopped with 'timestep too small' near -8 dBm, where the gate-source
swing runs past the range of the cubic's fit and the current folds back (model run, tt). The sweep
now ends at -10 dBm, which is 4 dB past the model's 1 dB point at every corner.

Coarse steps misread the model's compression
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 24 points a period of 2.44 GHz, the model's small-signal gain in the power sweep read 0.33 dB
under its own AC sweep at ss_cold, and P1dB read 0.5 dB high. The error halved only as the step
halved, so the model's inductors integrate with a first-order error. At 192 points the two gains
agree within 0.01 dB and P1dB moves by less than 0.01 dB from 192 to 384 points (the sweep deck of
the ss_cold model run, rerun at each step). The sweep now uses 192 points, about 4 s of CPU.

Planted tap resistor no longer caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first planted circuit fault for the model drew the tank's centre-tap resistor a tenth as wide,
about 75 ohm, which takes the outputs to about 0.53 V at tt. The transistors' gain falls by about
1 dB, and with the first model P1dB fell to -22.26 dBm at ff_hot, so ``p1db_2g4`` caught it. After
the refit above, the model gives -21.35 dBm at tt and -21.76 dBm at ff_hot with that slip, inside
the limit, so the row no longer fails (model runs on a patched copy at the five corners). The
slip stays in ``tests/faults/tap_resistor_narrow.patch`` and is listed in ``signoff/pending`` as a
miss. The model's planted fault is now ``tests/faults/degeneration_to_pin_ground.patch``, the
n-side degeneration tied to the ground pin in the top level, which no block simulation sees. The
model then misses the transistors by 1.82 dB to 1.99 dB at every corner, and
``model_agreement`` catches it. With the headroom term fitted at 2.44 GHz (see "Headroom fitted
at 2.44 GHz"), the tap slip reads -22.42 dBm at ff_hot and -21.89 dBm at tt (model runs on a
patched copy of ba5d225), under the limit at ff_hot.

Tap slip planted again and not counted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the model reading -22.42 dBm at ff_hot on the narrow tap resistor, the slip went back into
``signoff/corduo.toml`` as a fault on ``p1db_2g4``. The CI run on 952f2e3 failed its faults
section on it. On the slipped circuit the outputs sit near 0.5 V, and the model bench itself
fails at two corners: at ss_cold only three steps of the large-signal sweep keep the output above
0.25 V, too few to fit, and at ss_hot the model's power sweep stops with 'timestep too small' near
-20.5 dBm. signoff counts a fault as caught only when every run of its row gives a value, so it
read the slip as not caught, although ff_hot failed the row. The fault is out of the
configuration again, and the slip stays in ``signoff/pending`` as a listed miss with that reason.

Model bench split, and its wake-up left out of sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A planted fault reruns its row's bench at every corner, and the model bench spent most of its
time on the transistor wake-up, which neither of the model's rows reads. The wake-up and the lag's
fit moved into a bench of their own, ``model_wake``, which fits the model again. The model bench
now takes 24 s of CPU at ss_hot and ``model_wake`` 74 s (signoff sim at ss_hot, the two side by
side, on 82d671a), and the faults section of the CI run on 952f2e3 took 135 s against 282 s in the
run on dcbc589. The run on 952f2e3 also showed that ``signoff run`` leaves out a bench that no row reads
("not run, as no row uses them: model_wake"), so the wake-up of model and transistors was no
longer run in CI. The project's row ``model_wake_agreement`` now holds the model's wake-up within
1% of the transistors' at every corner, the tolerance of the lag's fit, so the bench runs in CI
and the lag that model/corduo.lib ships is fitted there too. In the CI run on 0cf7d9e the row reads 0.04% to 0.75%, the
spec section took 1102 s with it against 1152 s on dcbc589, the faults section 65 s, and the
whole of ``.ci/run`` 1201 s against 1483 s, with pytest beside the sign-off.

Transistor P1dB record
~~~~~~~~~~~~~~~~~~~~~~

The first run of ``make p1db-record`` with the model beside it failed at the end. The record
script read the model's P1dB from the summary line that signoff sim prints, which signoff cuts
short after its first figures, so the figure was missing. The script now reads the model run's
own output.

``make p1db-record`` steps a 2.44 GHz tone from -40 dBm and then from -30 dBm to -8 dBm in 1 dB
steps in the 2.4 GHz state, and a 5.25 GHz tone the same way in the 5.2 GHz state, on the
transistors with the core extracted, at tt and ff_hot. It writes build/records/p1db.txt, with the
model's P1dB from a model run at the same corner beside it.

======================================== ============ ============
figure, 2.44 GHz, 2.4 GHz state          tt           ff_hot
======================================== ============ ============
small-signal gain, transistors           20.31 dB     18.60 dB
input P1dB, transistors                  -14.95 dBm   -15.59 dBm
input P1dB, model                        -14.75 dBm   -15.32 dBm
least cascode Vds at the 1 dB step       0.202 V      0.268 V
cascode saturation voltage, at rest      0.248 V      0.268 V
largest input device Vds there           0.399 V      0.362 V
======================================== ============ ============

The figures come from build/records/p1db.txt of the make p1db-record run on ba5d225, whose
transistor runs took 1438 s (tt) and 799 s (ff_hot) of CPU and whose model runs took 81 s and
75 s.

With its headroom term fitted at 2.44 GHz (see "Headroom fitted at 2.44 GHz"), the model reads
0.20 dB (tt) and 0.27 dB (ff_hot) above the transistors. Fitted to a DC grid, it had read
-13.95 dBm and -14.07 dBm, 1.0 dB and 1.6 dB above, in the first make p1db-record run with the
model beside it, whose transistor runs took 743 s and 1239 s. That run gave the transistors
-15.63 dBm at ff_hot, and this one -15.59 dBm. The design has changed between the two runs, the
enable input among other things, and the 0.04 dB was not looked into. The compression row is
judged on the model with 5.8 dB of margin at its least figure, -16.20 dBm at ss_cold (model
runs on ba5d225), and the transistors keep 6.4 dB at ff_hot.

At the 5.2 GHz state's own P1dB at tt (-15.83 dBm), the off switch sees 1.38 V from gate to drain
and the cascode 1.65 V from drain to source. Both stay under 1.32 V up to about -16 dBm and
-20.6 dBm respectively. At -22 dBm every voltage recorded is under 1.32 V, which the offbias rows
also hold at every corner.

Headroom fitted at 2.44 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's P1dB read 1.0 dB (tt) and 1.6 dB (ff_hot) above the transistor record while it agreed
with the transistors' small-signal gain within 0.2 dB. The cause was the headroom term's fit to a DC
grid of gate and output voltage. The cubic times a tanh knee cannot follow that grid everywhere, and
the fit, spread over outputs from 0.1 V to 2.2 V, read the current up to 0.47 mA (4.5%) high at
0.3 V to 0.5 V of output and 0.15 V of gate swing, where the 1 dB point is set (DC fit at tt). The
fundamental of the DC grid itself, read at the swings of a 2.44 GHz run, gave the output's
compression within 0.8% of the transistors' own at 0.08 V of gate swing and 0.67 V of output swing,
where the fitted function was 3.2% off (scratch runs of the gm stage at tt). So the shape of the fit
was at fault, more than the dynamics of the core.

The gm-stage deck now ends with a short transient at 2.44 GHz in the 2.4 GHz state. Each side's gate
carries a tone, and its output, held by a source at the quiescent point, carries the tone in
anti-phase, scaled by the whole circuit's small-signal ratio of output to gate-source swing (9.86 at
-177.5 degrees at tt) and by shares of 1, 0.85 and 0.7. The gate swings run from 0.02 V to 0.12 V,
and a step whose output would dip under 0.25 V is left out. Two small steps come first, the gate
alone and then the output alone, and give the small-signal part at the tone, so that the 20 mA or so
that the bank draws at full swing cancels. Each step holds 1.2 ns, and its last two periods are
fitted. The bench then fits out_slope, knee_offset, knee_per_amp and knee_width so that the model's
own describing function matches what is left of the transistors' output current at each step. That
is the fundamental of the model's drain current over one period at the step's swings, taken through
the model's gate resistance and cascode at 2.44 GHz. The cubic comes from one DC sweep of the gate
at the quiescent output, because it is the gate's static characteristic. With the outputs held by
sources no tank rings up, and a step held for 40 ns at ff_hot kept the fundamental of the output
current within 0.2% from 2 ns on.

The large-signal sweep replaced the 22 rows of the DC grid. The gm-stage deck now takes about 10 s
to 11 s of CPU at every corner. The grid's deck took 13.1 s at tt, where gmin stepping ran at most
rows, but 6.5 s at ff_hot and 7.0 s at ss_hot, so the model bench grows by about 4 s at ss_hot
(both decks run back to back on the run folders of the model runs below). Whole model runs at
ss_hot took 80.0 s of CPU on ba5d225 and 80.5 s on its parent, within the spread of the machine's
load, against the 10 minutes that the bench is allowed.

========== ============ ============ ============== =================
corner     P1dB before  P1dB now     ``model_fit``  ``gain_error_db``
========== ============ ============ ============== =================
tt         -13.95 dBm   -14.75 dBm   2.24%          0.198 dB
ss_hot     -13.16 dBm   -15.09 dBm   2.42%          0.190 dB
ss_cold    -13.84 dBm   -16.20 dBm   2.86%          0.133 dB
ff_hot     -14.06 dBm   -15.32 dBm   1.83%          0.091 dB
ff_cold    -13.13 dBm   -13.92 dBm   2.39%          0.142 dB
========== ============ ============ ============== =================

Each figure comes from one model run at its corner, on the parent commit of this change (aaf4c76)
and on ba5d225. ``gain_error_db`` reads as before within 0.001 dB. ``model_fit`` fell at every
corner but ss_cold, where the gm stage's AC fit sets it as before, because the DC grid's fit, which
had set it at the other four (2.6% to 3.9%), no longer counts. The large-signal fit holds within
1.1% to 1.9% of the drain's largest small-signal current, and the cubic within 1.8% to 2.6% of its
largest current. The knee terms are loosely set by the sweep, so at ss_hot knee_offset sits at its
bound of -1 V. Scratch refits at tt and ff_hot on other grids (a floor of 0.15 V, or four to six of
the gate swings) moved P1dB by up to 0.15 dB. A fit of the in-phase part of the current alone moved
it by 0.5 dB at ff_hot and drove out_slope near its bound of 1, so the fit keeps both parts.

The failures met on the way are below.

Six compression terms free. With g2 and g3 fitted to the large-signal sweep too, the fit put g2 at
0.52, seven times the DC figure, so the current rose again below -0.05 V of gate swing, a negative
gm over part of the cycle. The model's power sweep stopped with 'timestep too small' near
-15.5 dBm (scratch run at tt). The cubic now stays from the DC row, and out_slope is held at zero
or above, so the current never falls as the output rises.

Knee conductance the AC fit could not take back (attempt 1). The first version kept the model's old
rule of taking only out_slope's part of the slope out at the quiescent point, and fitted the device
again with the knee's remaining output conductance. It read -14.73 dBm at tt and -15.33 dBm at
ff_hot, within 0.5 dB of the record, but at ss_hot the knee came to about 0.23 mS, which the device
fit, whose conductances stay positive, could not give back, and ``model_fit`` read 9.84% there
(model runs at tt, ff_hot and ss_hot). The model now takes the headroom term's whole slope out at
the quiescent point, so the device is fitted once, to the AC admittances alone (attempt 2, the
table above).

Model stalled in OpenVAF. With that slope computed in the analog block as
``out_slope + (1 - t * t) / (knee_width * t)``, the model's power sweep at ff_hot stopped with
'timestep too small' at its start, and at tt the model bench ran out its 10 minutes. On the
parameters of an older run the sweep did not end within 60 s, where it had taken 4 s. The same
value written as a constant, or as ``(1 - t * t) / knee_width``, ran in 4 s. The cause was not
found. The model computes the slope in an analog function, ``quiescent_slope``, which ran in 4.2 s.

Blocker record
~~~~~~~~~~~~~~

``make blocker`` fits the model at tt, sweeps a 5.25 GHz blocker from -35 dBm to -5 dBm in 1 dB
steps against a -40 dBm tone at 2.44 GHz in the 2.4 GHz state, and then runs the transistors
once with the blocker at the model's 1 dB point, rounded to 0.5 dB. It writes
build/records/blocker.txt and build/records/blocker_summary.txt.

======================================== ============ ===============
figure, tt                               model        transistors
======================================== ============ ===============
gain drop, blocker at -20 dBm            0.065 dB
gain drop, blocker at -15 dBm            0.22 dB
gain drop, blocker at -10 dBm            0.79 dB
blocker power for 1 dB of drop           -9.21 dBm
gain drop, blocker at -9.01 dBm          1.05 dB      1.46 dB
gate-source swing there, peak            0.106 V      0.116 V
======================================== ============ ===============

The transistors lose about 0.4 dB more than the model at that blocker, and their gate-source swing
is 9% larger (0.116 V against 0.106 V). The model's gate network reads the 5.25 GHz blocker a
little low in the 2.4 GHz state, so its desensitisation point is about 0.5 dB optimistic. From
about -7 dBm the model's gate swing passes the range of its cubic fit (0.15 V), and its curve
beyond that is an extrapolation.

The table is from the make blocker run on ba5d225, with the headroom term fitted at 2.44 GHz. The
run before it, with the headroom fitted to the DC grid, read the model within 0.03 dB of these
figures and 1 dB of drop at -9.18 dBm, because the 5.25 GHz blocker swings the output of the
2.4 GHz state little and the knee hardly enters. The transistor point, run again, read the same
to 0.001 dB.

CPU time of the records
~~~~~~~~~~~~~~~~~~~~~~~

The model is there so that long records are cheap. In the make blocker run on ba5d225 the blocker
sweep on the model took 3.0 s of CPU for 31 blocker powers, the whole model command, with the block
simulations and the fit, 24.2 s, and one transistor point of the same record, two 50 ns runs with
and without the blocker, 218 s with the core's extraction. The run before took 2.6 s, 14.9 s and
138 s. The rise was not looked into, and the machine is shared with other runs. A transistor sweep
of the 31 powers would take about 70 to 110 minutes. The model bench in CI took about 15 s a corner before it ran the transistor wake-up, then about 1.5
minutes at ss_hot (see the power-down notes). The large-signal sweep that replaced the DC grid adds
about 4 s there (see "Headroom fitted at 2.44 GHz").

The power-down
==============

The notes below come from adding the enable input and its power-down to the bias mirror and the
switch driver, the benches of the power-down rows, and the model's enable. "signoff sim" runs
name their bench and corner, with the core extracted unless the note says schematic.

Standby readings that disagreed at the cold corners
---------------------------------------------------

The standby bench refuses a run whose three readings, an operating point with enable low and
transients 2 us after a supply ramp and 2 us after entry from the on state, differ by more than
10%. On the schematic every corner but ss_hot and ff_hot was refused, with readings of 0.5 nA to
29 nA that differed by 1.5 nA to 4 nA (standby, signoff sim at the five corners, schematic). Two
causes were found. The transient's supply current wanders by several nA from one 5 ns step to the
next, because the pin feeds 22 pF of decoupling through 1 nH. On entry, the node between each
input device and its cascode is pulled to about -0.18 V as vg1 and vcas fall, and with both
devices off it drifts back at a few mV a microsecond, so its leakage is still moving 2 us later
(a scratch deck at ss_cold that saved that node). Each reading is now a 100 ns average, and the
bench takes readings within 10 nA of each other as agreeing, a thousandth of the row's 10 uA. A
reading that creeps by microamps, as the feed gates of the first plan would have, is still
refused (``tests/test_post_standby.py``). The largest standby current is 0.68 uA, at ff_hot and
1.32 V, and the entry reading equals the others there.

Wake-up runs void before their first fit
----------------------------------------

The first wake-up runs were void because the deck read its starting point from the transient's
first sample while vdd was not saved. The decks now save vdd with iref, vg1, vcas, sw_gate and
sw_bias, and the posts refuse a run whose log shows a transient operating point or failed
stepping, or whose first sample is not powered down.

Off-switch figures held the switch after it closed
--------------------------------------------------

The wake-up under a -22 dBm tone enters power-down again with the tone present. The first post
took its figures from the switch opening to the end of the run, so at ff_cold the largest
gate-to-node voltage was 1.3194 V, the supply across the oxide of the switch once power-down had
closed it, and the least node voltage depended on how long the nodes had to discharge after
power-down (wake_signal, signoff sim at tt, ss_hot and ff_cold). Neither is the off switch that the
rows judge. The figures now end where power-down closes the switch, and the post prints the
on-state parts apart. While the switch is open the figures are 0.095 V and 0.998 V at tt and
0.142 V and 1.102 V at ff_cold.

Model bench past its time at ss_hot
-----------------------------------

With the transistor wake-up added, the model bench's transistor run took 285 s at ss_hot and the
bench passed its time limit (model, signoff sim, ss_hot). That deck alone now uses KLU, which took
it to 143 s with the same wake time to 0.01 ns and the same off-state gain to 0.0001 dB. KLU
prints "singular matrix" on its first try at the operating point before gmin stepping completes,
so the bench refuses only a fall back to a transient operating point.

CI over its time with the power-down benches
--------------------------------------------

The first clean-clone CI run with the power-down took 1791 s, over the 25 minutes it must stay
under, and it had not yet reached the drawn core's configuration: the models configuration's rows
took 1223 s and its faults 516 s, most of it the model bench rerun at five corners for
degeneration_to_pin_ground (``.ci/run``, empty HOME, on 8892433). It also failed the lock check,
because the locked limits of the bias mirror and the switch driver had not been copied in. Two
changes cut the time. The model bench's transistor wake-up now fits one tone at 2.44 GHz over
150 ns with 20 ps steps, where it had two tones over 230 ns with 9.5 ps steps, which took the
bench from 176 s to 95 s at ss_hot with the wake time within 0.05 ns there and 1.04 ns at ss_cold.
bandswitch, offbias, wake24 and wake52 now solve with KLU, which took 18%, 11%, 18% and 53% off
their runs at ss_hot with the same figures to three digits or better (each bench at ss_hot on a
scratch copy). wake_signal ran no faster with KLU and keeps the default solver. stability took 37%
less with KLU at ss_hot, but the next clean-clone CI run (on 45e46c3) found its operating point
failing at ss_cold with a timestep too small, and at ff_cold a vcas ring-down of 10 uV that rose
from one window to the next by 0.3 uV, just over the floor, which voided its ring-down figure. The
same run took 1649 s without reaching the drawn core's configuration, with the stability run at
ss_cold alone taking 898 s. stability is back on the default solver, which passed at every corner
before.

Model's off-state gain in the 5.2 GHz state
-------------------------------------------

With enable low the model first selected its tank from band_sel, and its 5.2 GHz state read
-19.8 dB against -36 dB on the transistors (model, signoff sim, tt). The switch driver holds the
2.4 GHz state in power-down, so the model now does too. Its output shunt conductance also ran to
vss and carried 0.1 to 0.4 mA of DC, so its supply current never fell to zero. It now runs to vdd,
which leaves its AC and noise as they were.

Model's wake-up fitted on the model
-----------------------------------

The model's gain rises up to about 1 dB ahead of its lagged enable, because the input match
improves as gm grows, so a time constant taken as the transistors' wake time over 2.88 wakes the
model early. The bench starts there and takes secant steps on the model's own run until its wake
time is within 1% of the transistors'. Two model runs of about 0.6 s were enough at tt, ss_hot and
ff_hot.

.. The crossings table below is generated. Run make crossings to write it again.

.. include:: crossings.rst

Isolation of the 5.2 GHz state
===============================

The 5.2 GHz state misses the specification's isolation goal of 15 dB, at 13.30 dB at ff_hot and
13.92 dB at tt. The isolation record, ``signoff sim records/corduo_records.toml isolation --corner
CORNER --samples 0`` with the core extracted (commit ea95b97, run at each corner), finds why. It
runs the circuit of ac52 twice, with the outputs open and with a 1 F capacitor across them, and
splits the gain into the outputs' Norton current and their impedance. The isolation is then the
impedance's fall from 5.25 GHz to 2.44 GHz (the selectivity), less the rise of the current at
2.44 GHz (the gm ratio), less the droop from 5.25 GHz to the band's worst edge. Its isolation
figure is that of ac52 to 0.01 dB at every corner.

======== ========= =========== ======== ====== ======== ============ ============= ===============
corner   isolation selectivity gm ratio droop  loaded Q Q for 15 dB  core, uS      core allowed, uS
======== ========= =========== ======== ====== ======== ============ ============= ===============
tt       13.92 dB  18.70 dB    4.57 dB  0.21   5.08     5.75         324           188
ss_hot   13.99 dB  18.55 dB    4.23 dB  0.33   5.00     5.60         345           217
ss_cold  14.36 dB  19.11 dB    4.45 dB  0.30   5.32     5.73         273           192
ff_hot   13.30 dB  18.01 dB    4.54 dB  0.17   4.73     5.70         416           198
ff_cold  13.79 dB  18.88 dB    4.80 dB  0.29   5.19     5.96         295           147
======== ========= =========== ======== ====== ======== ============ ============= ===============

A parallel RLC of loaded Q at 5.25 GHz falls by 20 log sqrt(1 + (1.687 Q)^2) at 2.44 GHz. That
gives each corner's selectivity within 0.1 dB, so the tank's loaded Q sets it. At tt the outputs
carry 1.18 mS of differential conductance at 5.25 GHz. The Q-10 inductors give 606 uS of it, the
mixer's 2 kohm a side 250 uS, and the core 324 uS, which holds the sixteen node resistors, the
cascodes' output conductance and the off-state loss of the bank. The node resistors take about
90 uS of the core's part (a schematic run at tt on a scratch copy with the resistors replaced by
open ideal ones, since the extracted core can't be split that way).

With a lossless core, the inductors and the mixer alone give a loaded Q of 7.0 at every corner.
The tank then falls 21.6 dB at 2.44 GHz, and the isolation would read 16.0 dB to 16.8 dB. The gm
ratio takes 4.2 dB to 4.8 dB of the selectivity, because the degenerated input stage and its
dual-tuned match deliver more current at 2.44 GHz. To reach 15 dB the loaded Q must be 5.6 to 6.0,
so the core may add at most 147 uS to 217 uS, where it adds 273 uS to 416 uS. Opening the node
resistors would take the loaded Q at tt to about 5.5 and the isolation to about 14.5 dB, still
short, and their loss is what holds the 5.2 GHz band-centre gain under the compression ceiling.
What is left, about 230 uS of cascode output conductance and bank loss at tt, is already more
than the 188 uS that the goal leaves. No sizing of the single tank reaches 15 dB at every
corner. The goal needs a second selective element in the 5.2 GHz state, such as a series trap
tuned near 2.4 GHz across the outputs, and stays in ``signoff/pending`` until then.

Drawing the switch driver
=========================

``layout/switch_driver.py`` draws the switch driver from the kit's PCells. The fifteen logic
devices stand in an nmos row over the vss rail and a pmos row in one NWell under the vdd rail,
wired through ten Metal3 tracks between the rows, with the 1 um wide outputs sw_gate and sw_bias
at the top of the channel. The divider's XRT and XRL lie side by side in one orientation between
two dummy rhigh, and XRdelay and XCdelay stand beside them. The block measures 60.7 um by 28.6 um,
most of it XCdelay. ``signoff run signoff/switch_driver.toml`` on commit 257b781 passed DRC and LVS
at their first runs and ended SIGNOFF PASS. Magic extracts 22 transistors, one per finger, and
58.7 fF of wiring, of which 14.8 fF on slow adds about 1.5% to XCdelay's 1 pF.

======== ======================== =====================
corner   driver_gain_5g2, drawn   schematic driver
======== ======================== =====================
tt       17.587 dB                17.587 dB
ss_hot   17.085 dB                17.085 dB
ss_cold  17.897 dB                17.897 dB
ff_cold  17.715 dB                17.715 dB
ff_hot   16.760 dB                16.760 dB
======== ======================== =====================

The schematic column is ``signoff sim signoff/switch_driver.toml ac52 --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --schematic``. Only the driver's DC levels reach
the core in ac52, so its wiring leaves the gain unchanged to 0.001 dB.

Repeated shapes in the kit's pmos
---------------------------------

A probe of the PCells before drawing, each made with ``kit_cell`` and read layer by layer, found
the pmos cell carrying some GatPoly fingers and Metal1 strips twice. A one-finger pmos gave two
copies of its finger and of both strips, and the four-finger XMP1 five fingers and seven strips.
Pairing the strips with their nets in order would have put vdd and sw_gate on the wrong strips.
The script drops repeated boxes before it pairs them. The nmos cell has no repeats.

The slip's build
----------------

When the planted slip ``tests/faults/divider_head_without_via.patch`` was added, ``make layout``
stopped at ``build/gds/bias_mirror.gds``, which had no script yet, and signoff counts a build that
fails as no catch. The fault therefore remakes only ``build/gds/switch_driver.gds``, which is all
that its patch touches. LVS catches it in the same run, with 14 nets in the layout against 13 in
the schematic and sw_bias short of one rhigh end.

Resistor bodies in the extracted netlist
----------------------------------------

With capacitance only, each rhigh body comes out of Magic as a net of its own, which the netlist
that signoff simulates holds to ground through 1e15 ohm. XRdelay's body carries 2.5 fF to vss
that reaches neither band_bar nor slow, which is small beside XCdelay's 1 pF.

Drawing the bias mirror
=======================

The notes below come from drawing ``bias_mirror`` in ``layout/bias_mirror.py``. The checks named are
``signoff run signoff/bias_mirror.toml --only drc`` and ``--only lvs``. The block first signed off on
47ff663 with 5 um pmos fingers, then on 4f689e0 with 25 um fingers, and now on 92e2976 with single
50 um pmos fingers and 10 um nmos mirror fingers (see "Fewer and wider fingers"). Band C holds every
nmos, and band A over it every pmos, with the small switches, the vcas row and the feed row side by
side and an ntap standing beside each end of each pmos row. The two caps stand under band C, the vcas
cap left of the filter cap, with the resistors between them and the band. The drawing on 92e2976 is
75.2 um by 127.9 um (9615.8 um2, against 174.1 um by 49.8 um and 8671.9 um2 on 4f689e0), and the
whole configuration signed off on it (``signoff run signoff/bias_mirror.toml``) with 495.9 fF of
extracted wiring, against 419.3 fF on 4f689e0 and 515.5 fF on 47ff663, and bias_gain_2g4 as below.

========== ========================= ==========
corner     drawn and extracted        schematic
========== ========================= ==========
tt         19.4794 dB                 19.4794 dB
ss_hot     17.4695 dB                 17.4695 dB
ss_cold    19.1141 dB                 19.1141 dB
ff_cold    18.9237 dB                 18.9237 dB
ff_hot     16.9102 dB                 16.9101 dB
========== ========================= ==========

The schematic column comes from ``signoff sim signoff/bias_mirror.toml ac24 --corner CORNER
--schematic --samples 0`` on 92e2976. The two columns agree to 0.0001 dB. The least corner read
17.16 dB on 47ff663 and 17.061 dB on 4f689e0, also at ff_hot. The gain fell with the schematic's
wider fingers, which lower the core current (see "Fewer and wider fingers"), and not with the
drawing.

The caps moved under band C because band A, with 50 um fingers, stands taller than the caps and the
resistors together, and caps beside the bands would have left the height over them empty. top, vcas
and drain_replica2 now reach the resistors on band C's lower rails. Band C carries a fourth lower
rail for vcas, which runs from XRcascode_damp, under the small switches and the mirror, to the
pull-downs, because band C's other rails hold other nets there.

rppd refused by the resistor check
----------------------------------

``check_resistor`` in ``layout/kit.py`` stopped the first drawing at XRfilter. It looks for the
EXTBlock and nSD that Magic needs to see an rhigh, and the kit's rppd carries EXTBlock but no nSD,
which it does not need. The check now takes the layers to look for, and the mirror's rppd are
checked for EXTBlock alone.

pmos units closer than pSD's spacing
------------------------------------

The first DRC run found 26 pSD.b errors between the feed and vcas units. Each pmos PCell draws pSD
0.18 um past its Activ, so units 0.6 um apart left 0.24 um between their pSD, under the rule's
0.31 um. Each pmos row now carries one pSD over all its units.

Resistors, cuts and a top plate on the first full drawing
---------------------------------------------------------

Once the resistors and the caps were drawn, DRC failed in three places. XRcascode_damp stood 0.1 um
from XRfilter, too close for their pSD, EXTBlock and SalBlock (pSD.b, EXTB.b, EXTB.c, Sal.b), and was
moved 1.5 um further right. Two Metal4 trunks cut their own Via3 where they met a resistor pad
whose stack already held Via3 cuts, and the cuts overlapped (V3.a, V3.b). A trunk now only reaches
such a stack. The drop that brought the vcas cap's top plate down stood 1.46 um from that plate,
under TM1.b's 1.64 um, because it was placed for the 0.36 um inset at which the kit draws the
TopMetal1 of the 36 um cap, and the kit insets the 33 um cap's by 0.12 um. The drop was then centred
between the two plates as read from the cells. LVS matched on that drawing with the schematic's
ad, as, pd and ps as written, so no parameter of ``spice/bias_mirror.sp`` changed.

The redrawing on 4f689e0 moved the resistors above the caps, and the one on 92e2976 keeps them there.
XRfilter_damp stands 1.5 um from XRfilter, XRcascode_damp stands over the vcas cap, and each cap's
drop stands 2 um over its own MIM, 2.36 um (filter cap) and 2.12 um (vcas cap) from its plate's
TopMetal1. The redrawing on 4f689e0 passed DRC and LVS at its first run, against the 25 um schematic
as written. The one on 92e2976 matched LVS at its first run, against the schematic of 91b711f as
written, and failed DRC once (see "Standing ntaps over the tap under the band").

Fewer and wider fingers
-----------------------

Magic extracts each finger as a device, and every bench of the whole circuit simulates the extracted
mirror. With 5 um pmos fingers the mirror extracted to 271 transistors, 234 of them pmos that work
and 10 of them dummies, and the CI's time budget could not carry their CPU time in every bench.

The first step gave every pmos unit of the mirror two 25 um fingers in the schematic (XMpdiode ng=4,
XMfeed1 to XMfeed9 ng=2, XMpdiode_cascode ng=8, XMfeed_cascode ng=16, on bf2b014). The drawing on
4f689e0 followed with units of the kit's pmos at w=50u and ng=2, and the two vcas rows stood end to
end as one row, which brought the single-finger dummies from 10 to 8. That mirror extracted to 85
transistors. The schematic change on 91b711f gives the reason for a second step, that the extracted
mirror with 25 um fingers still took about a third more CPU time than its schematic in every
transient.

The second step gives every pmos unit one 50 um finger (XMpdiode ng=2, XMfeed1 to XMfeed9 ng=1,
XMpdiode_cascode ng=4, XMfeed_cascode ng=8) and the nmos mirror 10 um fingers (XMreference and XMsink
ng=2, XMsink_cascode ng=1), on 91b711f. The drawing on 92e2976 follows with units of the kit's pmos
at w=50u and ng=1, in the same orders as before, and one nmos mirror row D R S C S R D of 10 um
units. Each matched row keeps one dummy at each end and no more. The pmos dummies are 50 um fingers
as well, because a narrower one would leave the end unit without its neighbour along the rest of its
length. The extracted mirror now holds 57 transistors.

============= ============= ============= =============
transistors   5 um fingers  25 um fingers 50 um fingers
============= ============= ============= =============
nmos          27            27            22
nmos dummies  4             4             4
pmos          234           50            27
pmos dummies  6             4             4
============= ============= ============= =============

The 50 um column counts the pex netlist of the sign-off on 92e2976, the 25 um column that of the
sign-off on 4f689e0, and the 5 um column a ``signoff extract`` of the 47ff663 drawing against the
0fac166 schematic, on a scratch configuration.

The CPU time of two transient benches at tt, on 92e2976, shows what the steps saved. The decks
that ``signoff sim`` wrote for wake24 and bandswitch, on scratch copies of
``records/corduo_records.toml`` with lna_core and switch_driver drawn and extracted, were run again
under ngspice alone, two at a time, with the mirror drawn and extracted or as its schematic. The
25 um drawing was made again from the script of 4f689e0, against the schematic of that commit. Each
figure is one run on a shared machine.

========== ============ ============ ============ ============
bench      25 um drawn  25 um        50 um drawn  50 um
                        schematic                 schematic
========== ============ ============ ============ ============
wake24     192.4 s      179.2 s      176.3 s      161.1 s
bandswitch 623.8 s      504.7 s      516.2 s      463.9 s
========== ============ ============ ============ ============

In these runs the extracted mirror with 25 um fingers took 7% (wake24) and 24% (bandswitch) more CPU
time than its schematic, less than the third that 91b711f gives, and with 50 um fingers 9% and 11%.
The drawing with 50 um fingers took 8% and 17% less CPU time than the one with 25 um fingers.

Each step lowered the core current at tt, with the mirror as schematic (see "Core current with the
mirror extracted"). The 25 um fingers took it down by 122.7 uA (1.3%), from 9.315701 mA to 9.193020
mA. The kit's model gives the 25 um fingers 66.5 mV more source-gate voltage at about the same diode
current, so pgate sits at 0.625889 V against 0.692400 V. XMsink's drain moves down with pgate, and
its current falls by 0.8%, from 101.82 uA to 101.00 uA. The diode's drain, at pgate, then stands
39 mV above the feed units' drains at top rather than 105 mV, so the feed carries 0.6% less for each
uA of the diode (4.514 times its current, against 4.539). The nine feed units carry 455.84 uA against
462.17 uA, vg1 falls by 0.81 mV to 0.586554 V, and vcas by 8.3 mV to 0.990233 V.

The single 50 um fingers take the core current down by a further 216.6 uA (2.4%), to 8.976465 mA,
339.2 uA (3.6%) under that of 5 um fingers. The kit's model gives them 130.5 mV more source-gate
voltage than the 25 um fingers, so pgate sits at 0.495359 V, with the diode at 99.41 uA against
100.99 uA. XMreference and XMsink changed alike, and XMsink's current falls by a further 1.6%, to
99.42 uA, as its drain moves down with pgate. The diode's drain now stands 89 mV below top, so the
feed carries 0.9% less for each uA of the diode (4.474 times its current) and the nine feed units
carry 444.74 uA. vg1 falls by 1.79 mV to 0.584767 V, and vcas by 10.4 mV to 0.979839 V.
bias_gain_2g4 moved from 19.694 dB to 19.612 dB and 19.479 dB at tt, and from 17.160 dB to
17.061 dB and 16.910 dB at ff_hot (``signoff sim ... ac24 --schematic`` on
``signoff/bias_mirror.toml``, on 4f689e0 and on 92e2976, and on a scratch copy of it with the
0fac166 schematic on 4f689e0).

Band A's fingers past the latch-up distance
-------------------------------------------

A 25 um finger put the far end of band A's Activ 28.6 um from the ntap under the band, past the
20 um of LU.a. A scratch drawing with that tap alone failed LU.a at 31 places in the kit's deck
(``sg13g2_maximal.drc``, which signoff runs), and at 2 places V3.c1, where the vdd trunks still
reached for the missing rail. The drawing on 4f689e0 then carried a second supply rail over an ntap
above band A's upper rails, joined to the first by two vdd trunks, so no Activ of the band stood
more than 17 um from a tap.

With 50 um fingers the far ends of the rows, and the small switches, which hang from the band's top
edge, stand up to 53.6 um over the tap under the band, and a tap above the band would leave the
middle of each finger over 25 um from both. A scratch copy of the drawing on 92e2976 without the
standing ntaps failed LU.a at 31 places. An ntap 1 um wide now stands 0.6 um beside each end of each
pmos row, from just over the tap under the band to the band's top edge, so no pmos Activ stands more
than 15.1 um from one. The tap above the band and its two vdd trunks are gone.

Standing ntaps over the tap under the band
------------------------------------------

The first DRC run of the drawing with 50 um fingers failed 8 rules, CntB.a, CntB.a1, CntB.b,
CntB.b2, CntB.h1, Cnt.b, M1.c1 and M1.b, at the foot of each standing ntap. Each ntap stood on the
tap under the band, and where the two kit cells overlapped their Cont cuts merged into shapes that
the deck reads as ContBar. The supply rail and its tap also ended short of the rightmost ntap, whose
Metal1 then stood closer to the rail's than M1.b's 0.18 um. Each standing ntap now starts 0.3 um
over the tap under the band, with a Metal1 strap down to the rail, and the rail and its tap reach
under every standing ntap.

Core current with the mirror extracted
--------------------------------------

============================================= ============= ============ ============
mirror at tt                                   core current  vg1          vcas
============================================= ============= ============ ============
schematic with 5 um fingers (0fac166)          9.315701 mA   0.587364 V   0.998533 V
schematic with 25 um fingers (4f689e0)         9.193020 mA   0.586554 V   0.990233 V
drawn and extracted with 25 um fingers         9.193027 mA   0.586554 V   0.990233 V
schematic with 50 um fingers (91b711f)         8.976465 mA   0.584767 V   0.979839 V
drawn and extracted with 50 um fingers         8.976477 mA   0.584767 V   0.979840 V
============================================= ============= ============ ============

With 50 um fingers the core draws 11.7 nA more with the mirror drawn and extracted than with it as
its schematic, against 6.8 nA with 25 um fingers. vg1 reads the same to 0.1 uV, and vcas reads
0.9 uV higher extracted. The extracted mirror adds capacitance and its drawn junctions only, which
leaves the operating point where it was. The figures come from an operating-point deck that prints
the current through the two degeneration inductors, vg1, vcas and pgate, run by ``signoff sim`` at
tt on scratch copies of ``records/corduo_records.toml`` with lna_core extracted and switch_driver as
its schematic. On 92e2976 one copy adds a ``[[cell]]`` for bias_mirror drawn and extracted, two add a
``[[cell]]`` whose schematic is ``spice/bias_mirror.sp`` as it stood on 0fac166 and on 4f689e0, and
the fourth adds neither. The two older schematics gave the figures of the run on 4f689e0 to every
digit printed, and the row drawn with 25 um fingers comes from that run. The feed, sink and diode
currents of "Fewer and wider fingers" come from the same deck with the devices' own currents added,
which needs the mirror as schematic. The records' own operating_point bench prints saturation
voltages only.

Every row with three drawn blocks
=================================

The notes below come from giving ``bias_mirror`` and ``switch_driver`` their layout keys in
``signoff/corduo.toml``, so that every bench simulates all three drawn blocks extracted, and from
keeping CI under its 25 minutes on 8 cores after that change.

Extracted mirror too slow for CI
--------------------------------

With 5 um pmos fingers the drawn mirror extracted to 271 transistors. Before it was drawn, a
scratch copy of its schematic with every device split into single fingers made wake24 at ss_hot
take 218 s of CPU against 124 s (``signoff sim``, the two side by side), and CI, at 1258 s on
e897071, had no room for that. A first change to 25 um pmos fingers left 85 transistors, and
still the mirror cost about a third in one bench: a scratch copy of wake_signal with ``rusage`` at
ss_hot spent 177 s evaluating devices with the mirror and driver as schematics, 231 s with the
mirror extracted, 182 s with the driver extracted and 255 s with both, at the same 107,000
iterations within 1%. Device evaluation, not steps or the matrix, sets the time. Other runs put the
25 um mirror's cost lower, at 7% in wake24 and 24% in bandswitch at tt (section "Fewer and wider
fingers"). The pmos units are now single 50 um
fingers and the nmos mirror has 10 um fingers, which leaves 57 transistors, and wake24 at ss_hot
takes 174 s of CPU against 147 s (``signoff sim`` on df01a68) for the view of e897071 (core alone extracted, the mirror's old
schematic), the two side by side. The wider fingers cost 3.6% of core current and 0.2 dB of
gain_2g4 at ss_hot (section "Drawing the bias mirror").

Coarser steps saved nothing
---------------------------

A scratch wake24 with steps of 14 ps rather than 9.5 ps took 22,491 points against 25,784 and as
much CPU at ss_hot, because the simulator's error control sets most steps, and its post refused
the run, since a step over a twentieth of a period is one that the tone fit does not trust. The
transient benches keep their steps, except the ring-down below.

Ring-down steps and kicks
-------------------------

The ring-down took steps of 5 ps. With 10 ps, 19 points a period of 5.25 GHz, the stability
bench took 171 s of CPU at tt against 300 s, with the same four figures and every first peak
within 0.4% (scratch copies run by ``signoff sim`` side by side). Saving only the six vectors that
the post reads changed nothing (308 s). Each kick's response is read over four 10 ns windows, so
the kicks now come 40 ns apart rather than 50 ns, and the last window of one response is the
quiet window of the next. The run ends at 141 ns rather than 170 ns, and at ff_cold it gives the
same figures (60 dB, no unsettled response).

Off-state tone run's lead
-------------------------

The tone run of offbias began with 100 ns before its tone, which looked idle, and a first cut
started the tone at once with the change at 50 ns. At ss_cold the switch then opened 1.3 ns
later and the least node voltage rose from 0.0481 V to 0.0598 V (offbias, ``signoff sim``, the
two decks on one netlist). The lead was not idle: that run started with the supply ramp, and
the lead was the power-up's settling. The run now holds the supply and reference at their values,
so it starts from the settled 2.4 GHz state's operating point, with the tone from 0 and the change
at 50 ns, as many nanoseconds of tone as before. At ss_cold it gives 0.0516 V and 0.9452 V against
0.0523 V and 0.9453 V for the old deck on the same netlist, the switch opening 80.4 ns after the
change in both, with 24% fewer points. The post now refuses a run whose operating point failed.

Wake-signal tail
----------------

The wake-signal run went on 50 ns after power-down, where the switch closes within 2.2 ns at
every corner and the figures end. It now stops 10 ns after power-down.

Solver of the wake-signal run
-----------------------------

KLU gave the wake-signal run at ss_hot the same figures as the default solver in 294 s of CPU
against 346 s, in scratch copies run side by side. It was first left out, because it had run at
that corner alone and KLU's operating point had failed at ss_cold in the stability bench before.
It is taken now that the run passed at all five corners (see "Wake-signal run shortened again").

Two faults lost with the mirror drawn
-------------------------------------

In the first clean-clone CI run with all three blocks drawn (on 6a0e531), two of the four faults
of ``signoff/corduo.toml`` were not caught. Both were patches to ``spice/bias_mirror.sp`` alone.
The patch ``copy_left_on_reference.patch`` no longer applied, because its context held the nmos
mirror's old finger counts. The patch ``cascode_pulldown_inverted.patch`` applied, but every bench
now simulates the mirror from its layout, so a slip in its schematic changes no figure, and
gain_2g4 passed. Each patch now makes its slip in the schematic and in the drawing alike, and its
build draws the mirror again. A scratch copy of each patched project matched in LVS
(``signoff run signoff/bias_mirror.toml --only lvs``), so the drawn slip is the schematic's. In the
drawing, the pull-down's gate on enable needs the enable rail to reach it past the iref and top
rails of its track, so that patch moves the enable rail to a fourth track over the nmos band.

Wake-signal run shortened again
-------------------------------

That CI run took 1493 s, with 1356 s of sign-off, against 1258 s and 1146 s with the core alone
extracted, and its wake-signal runs took 1642 s in all against 1208 s. The switch opens 28 to
84 ns after enable, and its nodes then settle to their steady swing, so the run now powers down
150 ns after enable rather than 200 ns, which leaves at least 66 ns of open switch over the post's
50 ns, and it solves with KLU. The five corners then took 847 s of CPU (``signoff sim`` at all five
at once), with no failed operating point. The figures at tt, ss_hot, ff_cold and ff_hot are those
of the CI run to every digit, and at ss_cold the least node voltage reads 0.0635 V against
0.0630 V and the largest gate-to-node voltage 0.9426 V against 0.9452 V.

Two layout builds at once
-------------------------

The second clean-clone CI run with all three blocks drawn (on e7a5faa) signed off every row in
1099 s, but the fault ``copy_left_on_reference`` was not counted: its build of the mirror stopped
in the kit's PCell library with ``No such file or directory: '/tmp/via_stack_code_pre.py'``. The
two mirror faults build at the same time, and the kit writes each module that it preprocesses
under a fixed name in the temporary folder and removes it after loading, so one build removed
the other's file. ``kit_library`` in ``layout/kit.py`` now points the temporary folder at one of
its own while the kit loads. Six layout scripts started at once, two of each block, then all drew,
each the same geometry as before.

CI time with three drawn blocks
-------------------------------

With the changes above, ``.ci/run`` on a clean clone of 151000d (empty HOME, 8 cores) took 1202 s:
1068 s for the sign-off of every row of ``signoff/corduo.toml`` and 87 s for its four faults, with
the three drawn blocks' own configurations and pytest beside it. All four configurations ended
SIGNOFF PASS.

Repairs of the settling posts and the wake-up record
----------------------------------------------------

Three copies of the settled window
    The bandswitch post, the wake post and the model bench's wake time each fitted the last 20 ns,
    compared its halves and timed the 2 ns fits with ``measure.tones.gain_settling`` in their own
    words. The model bench ended its windows half a window before the run's end, because its last
    window could pass the last sample by rounding, and the posts did not. One function,
    ``measure.tones.band_settling``, now does all three, with ``gain_settling`` ending its last
    window at the stop itself. A drifting or unsettled gain gives the posts a lower bound and the
    model bench an error, as before. The posts gave the same figures to every printed digit on
    their test cases and on a bandswitch and a wake24 run at tt of the first cut of the trap
    (00e7bd3, lna_core and switch_driver as schematic), 71.29, 45.94 and 59.52 ns, and 80.24 ns.
    The model's wake time read the same to 1e-6 ns on its test cases.

A sweep's figure without its supply
    The tt results table took the largest standby current over the three supplies of its row from
    a list of benches in the script, and printed the 1.32 V reading with no supply. The script now
    reads the supplies from the row's ``at`` table, shows the point nearest its limit with its
    supply, and counts a figure whose supply is missing from the run as not measured. On standby
    alone at tt, on 700f6ff with lna_core and switch_driver as schematic, it printed 0.03868 uA at
    vdd 1.32 V.

A reference kept running for a speed it did not buy
    The README asked you to keep the reference running because corduo wakes faster from it. The
    wake-up record with iref stepped from 0 to 100 uA together with enable (``make
    wake-reference-record`` on a2f43c6, first cut of the trap, lna_core and switch_driver as
    schematic) woke 0.26 ns (ss_cold) to 2.00 ns (ff_hot) later than wake24 at each corner, and drew
    0.0009 to 0.5864 uA in power-down at the operating point. The README and the datasheet now say
    that the reference may stop in power-down if it starts no later than enable. The first
    operating point iteration of that deck reports a singular matrix at an internal node of a
    mirror pmos and the rhigh resistors' vmax warning, as wake24 does at ss_hot, and dynamic gmin
    stepping then converged in every run, which the post checks.

Trap logic of the switch driver
===============================

The cross-band trap across the outputs is closed in the 5.2 GHz state and in power-down, and
open in the 2.4 GHz state. Open, its nodes follow the output one to one, so they need a reverse
bias of their own before the trap switch opens, as the bank's nodes do in the 5.2 GHz state. The
driver therefore gives the trap two outputs with logic of their own, not the complement of
sw_gate and sw_bias. That complement would open the trap at once on a change into 2.4 GHz with
its nodes at vss, and leave it open in power-down.

What the driver does
--------------------

============================ ============================================== ====================================
event                        trap_gate                                      trap_bias
============================ ============================================== ====================================
change into 2.4 GHz, enabled falls after the trap's own delay                 mid-supply at once, from its divider
wake-up into 2.4 GHz         falls after the trap's own delay                 mid-supply at once, from its divider
change into 5.2 GHz          rises at once, within 0.4 ns                     pulled to vss at once
power-down                   rises at once, within 0.5 ns                     pulled to vss at once
============================ ============================================== ====================================

You get the open trap only when enable is high and band_sel selects 2.4 GHz, so the request is
enable and not band_sel. The delay cell copies the bank's (58 kohm rhigh, a cmim, a reset PMOS),
with 1.25 pF, so that the trap opens after about four time constants of its nodes, which carry
about 0.6 pF each behind 20 kohm. The rhigh of the delay tracks the rhigh node resistors over the
corners. The mid-supply comes from a second divider of 5 kohm and 5 kohm, cut by its own PMOS
whenever the trap is closed, as the bank's divider is cut in the 2.4 GHz state. The two dividers
never conduct together, so the driver's static current stays that of one divider. A pass device
from one shared divider would have had only about half the supply as gate drive.

In block benches of the driver and one trap row (a supply of 1.2 V or 1.08 V, no tone), the trap
gate fell through half the supply 55.2 ns after the request at tt and 92.5 ns at ss_cold, when
the nodes stood at 94.6% and 95.6% of their final bias. The switch gate behind its 36 kohm fell
under 10% of its level at 63.7 ns and 104.1 ns. On a change into 5.2 GHz the trap gate rose
through half the supply in 0.25 ns at tt and 0.37 ns at ss_cold, and on power-down from the
2.4 GHz state in under 0.5 ns at tt, with trap_bias under 25 mV within 0.2 ns.

Figures
-------

Each figure below is ``signoff sim signoff/corduo.toml BENCH --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 --schematic -j 2`` on commit fa0a1da, every block as
its schematic, because the drawings of the core and of the driver were then out of date against
their schematics (the core's drawing has no trap row yet). The trap opened (its switch gate under
10% of its level) 38.3 ns to 104.7 ns after the change into 2.4 GHz and 37.7 ns to 103.7 ns after
enable rising, latest at ss_cold.

========================================= ======= ======= ======= ======= =======
figure                                    tt      ss_hot  ss_cold ff_cold ff_hot
========================================= ======= ======= ======= ======= =======
trap_junction_change, V (at least 0)      0.1657  0.2359  0.2041  0.1063  0.1180
trap_oxide_change, V (at most 1.32)       0.9170  0.7328  0.7727  1.0829  0.8381
trap_junction_wake, V (at least 0)        0.1417  0.2192  0.2056  0.1247  0.1808
trap_oxide_wake, V (at most 1.32)         0.9186  0.7337  0.7704  1.0916  0.8483
trap_junction_tone, V (at least 0)        0.5362  0.4790  0.4821  0.5934  0.4714
offbias_junction, V                       0.2548  0.2002  0.1803  0.3193  0.2372
offbias_oxide, V                          0.8318  0.7773  0.8135  0.8721  0.7180
wake_junction, V                          0.2689  0.2083  0.1807  0.3638  0.3021
wake_oxide, V                             0.8488  0.7843  0.8106  0.8964  0.7317
settle_to_2g4, ns (at most 200)           59.52           95.40
wake_2g4, ns (at most 200)                76.42           94.33
driver_current, mA (at most 0.15)         0.1129
========================================= ======= ======= ======= ======= =======

trap_junction_tone is the trap node's DC bias less its peak swing under -22 dBm at 5.25 GHz in
the 2.4 GHz state, the swing from ac24's AC transfer of the differential EMF to the node. At tt
the node swings by 39 mV on a bias of 0.575 V. driver_current is the same command at tt alone
(0.112915 mA, 0.112914 mA in the other state). The settling rows stay within 200 ns with the
trap's delay. In the wake-up at ss_cold the 2.4 GHz gain read 8.2 dB in the 2 ns fit just before
the trap opened, about 100 ns after enable, and 17.4 dB 8 ns later.

Two scratch configurations ran beside these: signoff/corduo.toml with the core's and the
driver's layout entries left out, so that the mirror stays extracted, and the same with the
driver's kept. On the first, at 9e55ad6, the trap's figures at tt, ss_cold and ss_hot lie within
0.004 V of the table, and the wake-up figures move with the extracted mirror: wake_2g4 read
80.28 ns at tt and 94.85 ns at ss_cold, wake_junction 0.1892 V at ss_cold. On the second, on fa0a1da with the drawn driver extracted, wake_2g4 read 97.81 ns at
ss_cold and trap_junction_change 0.2054 V.

The trap's runs join two existing transients rather than adding one. offbias goes on with a
170 ns change into 2.4 GHz under the 2.44 GHz tone, and wake_signal with a 170 ns wake-up into
2.4 GHz under it, each in 20 ps steps, which put 20 points in each period. The trap opens at
most 105 ns after its event and the posts need 50 ns of open trap. At ss_hot, on the first scratch
configuration (``signoff sim`` side by side on 00e7bd3 and on 9e55ad6), offbias took 87.4 s of user CPU before and 112.6 s after, and wake_signal
59.2 s and 91.5 s. The existing figures of both benches agreed to the fourth digit.

The planted slip ``tests/faults/trap_bias_at_vss.patch`` wires the core's trap_bias pin to vss at
the top level, so the open trap's nodes sit at vss. On a patched copy of fa0a1da, ``signoff sim
signoff/corduo.toml ac24 --corner tt --samples 0 --schematic`` read trap_junction_tone
-0.0426 V, and the same command for offbias read trap_junction_change -0.3287 V under the
2.44 GHz tone. Its [[fault]] aims at that row, because ac24 is the shortest bench that sees it and a
fault reruns its row at every corner.

Failures met
------------

Trap delay skipped at power-up. The first cut hung XCtrap_delay from vss. On a supply ramp into
the 2.4 GHz state with enable tied to the supply, the delay node then started at 0 V, and the
trap opened at 10 ns with its nodes at 0.12 V (block bench, tt). The cap now hangs from vdd, so
that the delay node follows the ramp, and the trap opened at 69 ns with its nodes at 0.52 V. The
bank's XCdelay still hangs from vss, and the same block bench showed sw_gate at vss throughout a
supply ramp into the 5.2 GHz state, so the bank's switches open while their nodes charge. No
row holds a tone through a supply ramp, and this change leaves it as it was.

Alters lost on reset. ngspice's ``reset`` reads the deck again and drops every earlier
``alter``. The first draft of the trap run in offbias set only the tone and band_sel after its
``reset``, so it would have started from the supply ramp of the deck and not from the held
supply. A probe deck of two sources showed it before any run, and the trap run now holds the
supply and reference again after its ``reset``.

Title of two lines. The first draft of wake_signal's title ran over two lines, and ngspice read
the second as an element: ``unknown parameter (ghz)``, and the run was void. The title is one
line now.

Pmos row placed on the old last track. In the drawing, the pmos row stood 1.3 um over sw_bias,
the last track before the trap's were added. With four tracks above it, the row overlapped
trap_gate and trap_bias: LVS found the two ports shorted and DRC found Metal3 and Via2 errors.
The row now stands over whichever track is last. The next ``signoff run
signoff/switch_driver.toml`` ended SIGNOFF PASS.

Divider slip no longer applied. ``tests/faults/divider_head_without_via.patch`` removed a line of
the old divider loop, which the drawing of two dividers replaced. It is made again against the
new loop, where the same one line draws the Via1 on the head of both lower resistors, XRL and
XRL_trap, so the slip now leaves both open. LVS catches it.

Drawing
-------

``layout/switch_driver.py`` adds the trap's 17 devices to the two rows, eight Metal3 tracks
(trap_gate and trap_bias 1 um wide), XRtrap_delay beside XRdelay, the two dividers side by side
in one orientation between two dummies (dummy, XRT, XRL, XRT_trap, XRL_trap, dummy), and
XCtrap_delay with its Metal5 bottom plate on vdd, reached by the vdd rail past the resistors. The
bank's slow passes under XCtrap_delay in Metal3 to XCdelay beyond it. The block measures 118.2 um
by 31.8 um (60.7 um by 28.6 um before), most of it the two caps. ``signoff run
signoff/switch_driver.toml -j 2`` on fa0a1da ended SIGNOFF PASS, with DRC, LVS, driver_gain_5g2 at
every corner (least 14.757 dB at ff_hot, the same as the schematic driver, because the trap's
cost to the 5.2 GHz gain is the core's until its bank is retuned) and the divider slip caught.
Magic extracts 41 transistors, one per finger, and 159.8 fF of wiring, of which 22.7 fF on slow
(2.3% of XCdelay's 1 pF) and 18.6 fF on trap_slow (1.5% of XCtrap_delay's 1.25 pF).

Cross-band trap in the core
===========================

The trap of the architecture's "Cross-band trap in the 5.2 GHz state" is a series Lt and Ct
branch from each output to the core's trap_p and trap_n, closed through an NMOS at its virtual
ground. It is closed in the 5.2 GHz state, where it shorts the tank near 2.44 GHz, and open in the
2.4 GHz state, where it adds a little capacitance. These notes give the sizes, the failures met
while tuning and drawing it, and the runs behind its figures.

The schematic figures come from ``signoff sim`` on a scratch copy of ``signoff/corduo.toml`` with
lna_core and switch_driver as schematic. The drawn figures come from a scratch copy with lna_core
and bias_mirror drawn and extracted and switch_driver as schematic, because the driver's drawing
predates its trap outputs. Each ran ac24, ac52, noise24 and noise52 at one corner at a time, two
at once, on commit 119a976. The figures marked "today" are those of the CI run on 151000d, with all
three blocks extracted and no trap. The tuning between these runs used a scratch copy that joined
the core extracted on 151000d with the trap row, the fixed cmims and a few fF of estimated wiring
as schematic. Its 5.2 GHz figures fell within 0.6 dB of the drawn ones.

Sizes of the trap and the retuned bank
--------------------------------------

=================================== ==================================== =====================================================
device                              size                                 reason
=================================== ==================================== =====================================================
unit cmims XCa, XCb                 9.65 um square, 143 fF (172 fF)      the fixed cmims and the open trap add about 230 fF a
                                                                         side in the 2.4 GHz state
fixed cmims XCfixed_p, XCfixed_n    10.4 um square, 165 fF, each output  the closed trap is inductive at 5.25 GHz and sits in
                                    to fixed_node                        parallel with the tank
fixed_node resistors XRfixed_p, _n  rhigh 0.5 by 11 um, 36 kohm each     hold fixed_node at vss for DC only
trap inductors Xtrap (corduo.sp)    9 nH a side, pair_q10, k 0.5         between 8 nH, which costs more 5.25 GHz gain, and
                                                                         10 nH, which rejects less
trap cmims XCa, XCb                 18.3 um square, 0.51 pF              series resonant with 9 nH at 2.36 GHz, low, since the
                                                                         bcs cap corner moves the notch up by about 6%
trap switch XM                      110 um in 20 fingers of 5.5 um       Ron near 5.9 ohm at 648 ohm um
trap node resistors XRa, XRb        rhigh 0.5 by 6.1 um, 20 kohm         each node carries about 0.58 pF, and the driver's
                                                                         delay is sized to this time constant
trap gate resistor XRgate           rhigh 0.5 by 11 um, 36 kohm          as the bank's gates
=================================== ==================================== =====================================================

Open trap pulled the 2.4 GHz state low
--------------------------------------

The first cut of the trap (commit 00e7bd3) kept the bank's 172 fF unit cmims. The open trap and
the 150 fF fixed cmim moved the 2.4 GHz state's peak to 2.38 GHz at tt and 2.30 GHz at ss_hot on
the schematic, and gain_2g4 fell to 15.37 dB at ss_hot. The unit cmims are now 143 fF, which
puts the drawn peak at 2.45 GHz at tt, 2.37 GHz at ss_hot and 2.54 GHz at ff_hot, as before the
trap. The fixed cmim now carries part of the 2.4 GHz state's capacitance without switch loss, so
the drawn gain_2g4 reads 17.58 dB at ss_hot against 16.93 dB today.

Schematic and drawing disagree on the 5.2 GHz state
---------------------------------------------------

The schematic has no wiring loads, so it puts the 5.2 GHz state's peak at 5.54 GHz at tt where
the drawn core puts it at 5.09 GHz. Before the trap the two were 5.99 and 5.24 GHz (ac52 at tt on
151000d, schematic and drawn). A fixed cmim of 150 fF centred the drawn state, but left the
schematic's gain_5g2 at 14.76 dB at ff_hot (00e7bd3). A fixed cmim of 165 fF holds the band gain over
16 dB in both views, 16.17 dB on the schematic at ff_hot and 16.60 dB drawn at ss_hot. The drawn
state sits a little low, which also keeps the drawn s11_5g2 at ff_hot at -11.88 dB, against
-11.39 dB today. The scratch copy read -10.77 dB there with the first cut's 150 fF and 8 nH.

Fixed cmims to vss took the common-mode K under 1
-------------------------------------------------

The first cut took each output to vss through its fixed cmim. Those 165 fF load the common mode
as well as the differential one, and with the low-loss inductors the stability bench found the
common-mode K at 0.77 near 13.4 GHz at tt on the schematic (0.78 on 00e7bd3), against 1.31
at tt today. A scratch copy without the fixed cmims, and one with a single cmim from out_p to
out_n, each gave 1.30 again. The two cmims now meet at fixed_node, as a unit's caps meet through
its switch. fixed_node sits at the virtual ground, so its two 36 kohm rhigh to vss carry no
differential signal and give the common mode only a high resistance. The band figures moved by
under 0.02 dB, and the drawing joins the bottom plates with a Metal4 bar over the first unit's
row.

The trap's common-mode resonance took K to 1.00
-----------------------------------------------

With the fixed cmims joined, the drawn copy still gave a common-mode K of 1.004 at ff_cold and
1.077 at tt and ss_cold, near 13.4 GHz with the low-loss inductors (stability at every corner, on
25169ed), against 1.26 at worst today. With the trap inductors replaced by 10 Mohm in a scratch
copy, ff_cold read 1.27 again, so the trap's common mode is the cause, although the schematic did
not show it. The pair's common-mode inductance, l (1 - k) / (1 + k), is 3 nH at k = 0.5, and it
resonates with the trap's cmims in series with their nodes' capacitance. Coupled by 0.3, the pair
keeps its 9 nH in the differential mode and has 4.8 nH in the common mode, and ff_cold read
1.22. Coupled by 0.75 it read 0.95. The pair is now coupled by 0.3, which a drawn pair must give,
with its two windings set apart rather than interleaved as the tank's.

Trap switch too long for a row
------------------------------

A 110 um switch of 2.75 um fingers has 40 of them, and drawn like a unit, a quarter turn on the
axis, it is 20.7 um long, more than a bank row. In 20 fingers of 5.5 um it is 10.4 um long, and
the trap row is 28 um high with its gate resistor on the axis over the switch. The schematic
gives the same 20 fingers. The longer fingers move the trap's cmims and node resistors out by
1.45 um against a unit's.

Trap switch without junction areas
----------------------------------

The first cut gave the trap switch no ``ad``, ``as``, ``pd`` or ``ps``, so its drain and source
capacitance was left out of the schematic. They now follow the 20 fingers, 20.9 um^2 of drain
diffusion on node_a and 22.55 um^2 of source diffusion on node_b.

Top plate cuts off the centre
-----------------------------

The first DRC run of the new drawing failed TV2.c (TopMetal1 enclosure of TopVia2) 80 times,
four for each bank cmim. The script keeps only the Vmim columns near the middle of each top
plate, and it kept the two nearest. A 9.65 um cmim has an odd number of columns, so those two lay
to one side, and the out column's TopVia2 cuts overhung the narrowed TopMetal1. The script now
keeps the columns within 1.3 um of the middle, two for an even count and three for an odd one.

The trap's cost in 5.2 GHz noise
--------------------------------

nf_5g2 reads 2.88 dB drawn at ss_hot against 2.83 dB today, and 0.03 to 0.05 dB more than today
at every corner. The closed trap is a lossy inductance in parallel with the tank at 5.25 GHz (the
inductor's Q of 10 and the switch's Ron), and it takes about 3 dB of that state's gain, so the
noise behind the input stage counts a little more. The architecture's estimate was under 0.1 dB.
Three attempts in the scratch copy at ss_hot moved it by under 0.01 dB. A fixed cmim of 9.8 um in
place of 10 um gave 2.8775 dB both times, 10 nH trap inductors with a 17.35 um Ct gave 2.8727 dB,
and a 150 um switch gave 2.8762 dB. The row keeps 2.12 dB to its limit.

Figures of the 5.2 GHz and 2.4 GHz states
-----------------------------------------

Each cell gives the schematic figure, the drawn figure and today's, in dB.

============== ===================== ===================== ===================== ===================== =====================
row            tt                    ss_hot                ss_cold               ff_cold               ff_hot
============== ===================== ===================== ===================== ===================== =====================
gain_2g4       19.86, 20.59, 19.71   18.66, 17.58, 16.93   20.23, 19.12, 18.58   18.97, 20.27, 19.45   17.17, 18.35, 17.40
gain_5g2       18.08, 18.58, 21.72   18.39, 16.60, 20.69   19.37, 17.84, 22.13   17.25, 20.14, 22.23   16.17, 18.17, 20.46
nf_2g4         2.67, 2.66, 2.67      2.93, 2.92, 2.94      1.98, 1.98, 1.99      2.42, 2.41, 2.41      3.52, 3.50, 3.50
nf_5g2         2.23, 2.33, 2.30      2.75, 2.88, 2.83      1.81, 1.89, 1.86      1.74, 1.81, 1.78      2.70, 2.82, 2.78
isolation_2g4  22.44, 26.06, 22.67   22.75, 24.73, 21.45   23.57, 25.40, 22.28   20.20, 24.23, 20.97   19.49, 23.57, 20.03
isolation_5g2  20.58, 21.08, 14.02   20.17, 18.31, 14.08   20.19, 18.59, 14.45   17.79, 21.07, 13.84   17.68, 20.02, 13.40
s11_2g4        -18.53, -15.61,       -14.02, -13.75,       -14.25, -13.49,       -16.27, -16.92,       -13.49, -20.03,
               -15.51                -13.32                -13.13                -17.73                -20.29
s11_5g2        -10.68, -15.80,       -11.89, -18.15,       -13.20, -19.66,       -9.91, -12.29,        -8.86, -11.88,
               -13.97                -16.66                -17.09                -11.62                -11.39
============== ===================== ===================== ===================== ===================== =====================

With the core drawn, every row holds its limit at every corner, the 5.2 GHz state's isolation is
at least 18.31 dB and its band gain at least 16.60 dB. The worst figure of each row is better than
today's except nf_5g2 (see "The trap's cost in 5.2 GHz noise"). nf_2g4 reads 3.4951 dB at ff_hot
against 3.5034 dB today.

With 12 mismatch samples on the same drawn copy (``signoff sim ... ac24 --corner ss_hot,ff_hot
--samples 12``, and the same for ac52, on 25169ed, before the trap pair's coupling changed, which
moved no band figure by more than 0.001 dB), gain_2g4_mismatch_hot reads 17.48 dB at ss_hot
against 16.86 dB today, and gain_5g2_mismatch_hot 16.52 dB at ss_hot.

The stability bench on the drawn copy (every corner, on 320d0f7, whose circuit is that of
119a976) gives stability_k 1.316 at tt, 1.384 at ss_hot, 1.250 at ss_cold, 1.222 at ff_cold and
1.327 at ff_hot, against 1.31 at tt and 1.26 at worst (ff_cold) today. delta_max is 0.9957,
the ring-down drop 60 dB and no response is unsettled, at every corner.

``signoff run signoff/lna_core.toml`` on 119a976 ended SIGNOFF PASS: DRC clean, LVS matched, the
riser fault caught, and core_gain_2g4 at 20.59 dB at tt, 17.58 dB at ss_hot, 19.12 dB at ss_cold,
20.27 dB at ff_cold and 18.35 dB at ff_hot. The drawing is 96 um by 259.2 um (24886 um^2), and
Magic extracts 290 transistor fingers from it, 20 of them the trap's.

Trap at the cap corners
-----------------------

A trap tuned to 2.44 GHz would resonate near 2.57 GHz at the bcs cap corner and cancel part of the
tank's inductance (the design review's T1). Tuned to 2.36 GHz, the drawn 5.2 GHz state's gain
curve dips at 2.39 GHz at tt, 2.28 GHz with wcs caps and 2.52 GHz with bcs caps. The crossings of
process against passives ran ac24 and ac52 only, from a configuration that the crossings script's
own functions wrote from each scratch copy, with ``signoff sim`` at each crossing, on 119a976.
Each cell gives the schematic figure and the drawn figure, in dB, and the crossings record on
3acb226 gives today's.

============== ============== ============== ============== ==============
row            ss_bcs_hot     ss_bcs_cold    ff_wcs_hot     ff_wcs_cold
============== ============== ============== ============== ==============
isolation_5g2  17.77, 20.06   17.76, 20.56   20.03, 18.22   20.07, 18.93
gain_5g2       15.91, 17.88   16.81, 19.25   18.65, 16.92   19.78, 18.72
gain_2g4       16.49, 17.70   17.85, 19.07   19.27, 18.15   21.77, 20.54
============== ============== ============== ============== ==============

The 5.2 GHz state's isolation holds 17 dB at every crossing in both views. The schematic's
gain_5g2 at ss_bcs_hot, 15.91 dB, is the one figure under 16 dB, because the schematic's 5.2 GHz
state sits high and the bcs caps move it higher.

The trap in the model and the blocker in the 5.2 GHz state
===========================================================

The model carries the trap as the circuit does: on each output the trap's inductor, the
differential inductance of the coupled pair, in series with a resistance and a capacitance to
the virtual ground. The model bench drives the core's trap port alone in each state and fits that
series pair to its admittance, a few ohms and the whole Ct when closed, and the open switch's
small capacitance when open. The model closes the trap in the 5.2 GHz state and in power-down, as
the switch driver does. The trap's capacitance hangs from vdd, where the outputs sit at DC, so
that a change of state moves no charge. A fixed output capacitance per side takes up the fixed
cmim pair, which belongs to neither state.

Schematic core beyond the model's stack
---------------------------------------

The first fit of the trap circuit gave a gm stage fit error of 19.67% at tt, all of it in one
entry, the source's current per volt at the output. That run had lna_core as its schematic. The
same fit on f0d9996, with no trap and the core again as its schematic, gives the same 19.67%
(``signoff sim`` of a copy of signoff/corduo.toml with lna_core and switch_driver as schematics,
model at tt). Without wiring, the schematic's coupling from output to source has a positive
imaginary part, which the model's stack admittance, a conductance and a capacitance of at least
zero, cannot take. The drawn core adds about 1 fF of wiring from output to source, and the fit
then holds, so nothing was changed. With the drawn trap core extracted, the model bench at tt
gives a fit error of 2.30%, the trap's own fit 0.89%, and a model_agreement of 0.23 dB
(``signoff sim signoff/corduo.toml model --corner tt --samples 0``, on the circuit of
bb0fa58). It prints the isolation of both side by side, 21.07 dB on the
transistors and 21.14 dB on the model in the 5.2 GHz state, and 26.06 dB against 25.98 dB in the
2.4 GHz state.

Blocker in the 5.2 GHz state
----------------------------

``make blocker`` now records both directions. The new one holds band_sel high and sweeps a
2.44 GHz blocker from -35 dBm to -11 dBm under a -40 dBm tone at 5.25 GHz on the model, then runs
the transistors once with the blocker at the model's 1 dB point rounded to 0.5 dB
(records/blocker_spot_5g2.sp). Past -11 dBm the model's output carries products that leave the
small tone's fit void, and at -7 dBm the model's transient stopped with a time step too small, so
the sweep ends at -11 dBm. The 2.44 GHz blocker's second harmonic lies 0.37 GHz from the small
tone, and the fit takes it out with the other products.

The model loses 1 dB of gain at a blocker of -12.99 dBm. At -13.0 dBm the transistors lose
1.59 dB with the trap and 1.86 dB without it, on today's design before the trap (f0d9996).

======================================== ============= ===============
figure, tt                               with the trap before the trap
======================================== ============= ===============
model 1 dB desensitisation               -12.99 dBm
transistor gain without the blocker      19.29 dB      21.91 dB
transistor gain with -13.0 dBm blocker   17.70 dB      20.05 dB
transistor gain drop                     1.59 dB       1.86 dB
transistor gate-source peak              0.1156 V      0.1172 V
transistor run's CPU time                247 s         222 s
======================================== ============= ===============

The gate-source swing is nearly the same with and without the trap, so the blocker acts on the
input stage in both designs. The runs do not split the 0.27 dB between the two designs into its
causes. Both transistor runs are ``signoff sim records/corduo_records.toml
blocker_spot_5g2 --corner tt --samples 0``, with the three blocks extracted, the first on the circuit of
bb0fa58, the second on a work tree of f0d9996 given the same deck and post. The model sweep is
``signoff sim records/corduo_records.toml blocker_5g2 --corner tt --samples 0`` on the circuit of
bb0fa58. The transistors lose about 0.6 dB more than the model at that power,
as in the 2.4 GHz state's record, where the model's gate network reads the blocker low.

CI time with the trap
=====================

With the trap drawn into the core and the driver, ``.ci/run`` on a clean clone took 1859 s on
8 cores (b6b9097), over the 25 minutes that CI may take: 1561 s of spec and 261 s of faults. The
drawn blocks now extract to 388 transistors against 349, and offbias and wake_signal each carry
the trap's run. Three things were shortened or found to need nothing. The segments of bandswitch,
wake24 and wake52 cannot be cut, because each must run past the 200 ns of its row and a settled
window, or a run that never settles would read under its limit. The 9.5 ps steps of bandswitch and
wake24 cannot grow, because the posts refuse a step over a twentieth of the upper tone's period
(a run of wake24 at 12.5 ps stopped there). A run of wake24 at ss_cold solved to a relative
tolerance of 1e-3 rather than the configuration's 1e-4 took 173 s of CPU against 210 s, side by
side, and read 98.83 ns against 98.84 ns.

The transient benches bandswitch, offbias, wake24, wake52 and wake_signal, and the transistor
wake-up of model_wake, now solve to 1e-3, and on ddabcc0 the ring-down of stability too. On
bf9907c, against b6b9097, no figure of ac24, ac52, noise24, noise52, power, standby, stability, model_fit,
model_agreement or p1db_2g4 moved, and the ring-down's tolerance on ddabcc0 moved no figure
against bf9907c. These moved on bf9907c.

======================================== ========================== ===========================
figures                                  largest move               direction
======================================== ========================== ===========================
settle and wake times                    0.16 ns (wake_5g2, tt)     either way
bandswitch margin                        0.011 dB                   either way
offbias_junction, wake_junction          8.7 mV (ss_cold)           up, the less cautious way
offbias_oxide, wake_oxide                7.9 mV (ss_cold)           down, the less cautious way
trap_junction and trap_oxide rows        6.3 mV                     either way
model_wake_agreement                     0.056 points               either way
======================================== ========================== ===========================

The tone runs read a peak within 1.2% to 1.4% from their step alone, so the voltage rows carry an
error of that size either way. Every such row keeps at least 0.096 V to its limit. The commit
message of bf9907c says the figures are the same, which holds for the times and the margin but
not for these voltages.

With these, CI took 1558 s on bf9907c (spec 1291 s, faults 214 s) and 1459 s (spec 1187 s, faults 227 s) on ddabcc0, with 9304 s of CPU. That is 41 s under
the 25 minutes on this machine, so one more long transient, or a slower machine, takes CI past it.
It did once already: the same code on 521de0d, whose change against ddabcc0 is documents alone,
took 1641 s (spec 1356 s, faults 244 s) in the next clean-clone run. CI under 25 minutes is not
held with margin, and the time is not yet met reliably.
The faults section is mostly the copy left on the reference, whose slip reruns the standby bench
at every corner and supply. The standby bench keeps the configuration's tolerance, because its
figure is a current of a few nA read from transients whose agreement the post checks.
