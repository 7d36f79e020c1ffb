Design notes
============

Each note below is a failure met while building the first transistor version of corduo, with its
cause and its fix. Figures name the run that made them. "signoff sim" means ``signoff sim
signoff/corduo.toml BENCH --corner CORNER`` on the schematic. A "scratch copy" is a copy of the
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
