Design notes
============

Each note below describes a circuit or model that did not work at first, its
cause and its fix. When a block misbehaves after a change, you can check here
whether the same fault was met before. Every figure comes from a schematic or
model run named in the note or at the head of its group, and nothing has been
extracted from layout.

Transmit path
-------------

The figures in this group come from schematic runs of the block bench
``benches/txpath.py``, except where a note names another deck.

The first ser2 used one AND-OR mux with a consensus term, whose PMOS stack
was three deep. At ss the stream changed up to 390 ps after its word clock, so
eqctl sampled q(k-1) before its new bit arrived and 68 flags were wrong. Split
AND-OR and OR-AND halves with two-device stacks brought the delay at ss to
about 200 ps.

The word clocks left div2 with a high time 65 ps longer than the low time at
ss. The slave NOR pulled its output down weakly, and the splitter inverters
rose slowly. Wider NOR NMOS and splitter PMOS brought the difference under
10 ps at every corner.

ckw3 came out 30 ps early, because the last resampler output drove no further
flop input. A spare flop on ck0 now loads it like the others.

With NOR3 and NOR4 decoding from inverted samples, the run flags lagged the
streams by up to 315 ps at ss. The decode now uses NAND2 and NOR2 gates on the
true samples, two gates after the sampler.

The first block bench stopped with "timestep too small" at a clock edge. The
PWL corners of different sources differed by a few femtoseconds after
rounding, and the maximum step was a round 10 ps. Source corners are now
rounded to 0.1 ps and the maximum step is 23.7 ps.

The lane bench spent about 3.5 minutes in set-up before its first time step,
because ngspice-45 expands every instance of a subcircuit with parameters
through numparam, at a cost that grows with the square of their number. The
sized inverters and pass gates of these blocks were 228 of the 1400 such
instances in the lane. Each helper is now written at the fixed size it is used
at (``div2_inv_min``, ``div2_inv_split`` and so on), with its junction areas
as numbers. A deck with the lane's transmit blocks (eight clkbuf, div2,
wordreg, four ser2 and eqctl) and a 2 ps transient at tt now sets up in 3.1 s
instead of 12.4 s.

Driver
------

The figures in this group come from schematic runs of ``benches/driver.py``,
and each note names its bench.

A slice instance with ``m=4`` multiplied the transistors inside but not the
kit poly resistors, because ``m`` on a subcircuit call does not reach the
fixed-width res_high_po wrappers. Every device in a slice now carries its own
``m``, and the generic res_high_po and res_xhigh_po are used with ``w=``.

The first output stage gave half of each pull-down leg to its transistors. It
was 48 ohm at VDD/2 but gave only 24 mA with a full VDD across it (37 mA for a
linear leg), so the falling edge took 270 ps from 80 to 20 % and the repeated
zero at ampcode 4 sat at 1.445 V instead of 1.35 V (levels bench). The
pull-down transistors now take about 30 % of each leg.

The linear pull-down raised the output capacitance to 1.10 pF at tt (passives
bench), over the 1.0 pF budget. The pull-up data switches were narrowed from
0.42 to 0.38 um per step, the widest resistors were replaced by narrower ones,
and the weight 1 legs use res_xhigh_po. This brought drvout to 0.98 pF.

The NMOS of the first window stage was sized from the linear-region ratio of
NMOS to PMOS. Its closing edge came 170 ps after its opening edge, adjacent
units both pulled down for 160 ps, and a run of zeros dipped by 244 mV at
every handover (handover bench). The NMOS is now sized from the saturation
currents.

With the opening edge made by a PMOS and the closing edge by an NMOS, the
window overlap was 28 ps at tt, 50 ps at ff and a 32 ps gap at ss, where the
pad rose 259 mV in a run of zeros (handover bench). Both edges are now the
falling edge of the same kind of stage, and the overlap stays positive at
every corner.

The helpers of predrv and drvout took their sizes and slice counts as
subcircuit parameters, and ngspice expands every such instance through
numparam at a cost that grows with the square of their number. Eight
predrv and two drvout took 97.5 s to set up a 2 ps transient (setup bench,
tt). Each size and slice count in use now has its own helper without
parameters, and the same deck takes 10.8 s.

The plain junction diodes of the first pad block stopped the lane run under
KLU, as described under Lane integration below. The kit's ESD diodes that
replaced them add capacitance, so the pad MIM was cut from 8.1 um to 7.06 um a
side to keep the pad at 200 fF (passives bench, tt).

With the ESD diodes in the pad, the handover bench held the pad near 2.6 V,
above vddq and the termination supply. The operating point was a false
solution in which an internal node of a weight 1 res_xhigh_po, a
voltage-dependent resistor that turns negative at a large voltage, sat near
-1.8 kV, and the plain diodes had hidden it by clamping the pad to within 9 mV
of the right level. The lane slice benches now set a ``.nodeset`` of the pad
at VDD, which gives the right point with KLU and with the default solver.

Strobe and receiver
-------------------

The figures in this group come from schematic runs of ``benches/receiver.py``
on the earlier circuits.

The first slicer fed its latch outputs straight into a NAND set-reset latch,
and a 10 mV input repeated the previous decision. The NAND input capacitance
depended on the held state and loaded the two latch outputs unequally.
Identical inverters now sit between the latch and a NOR latch.

A set-reset latch whose PMOS gates hung on the latch outputs, and inverters
with a raised trip point, had gain while both outputs sat at the regeneration
plateau. The Miller load stalled regeneration for 50 ps at ff with 2 mV at the
input. The final set inverters now have a trip point near mid-supply and drive
a NOR latch, so nothing with gain hangs on the latch outputs.

Without the reset shorting switches, the input-pair drains of the losing side
did not recover in the 500 ps reset phase at ss, and a 2 mV input in the same
direction as the last one was decided wrongly. Two PMOS switches now short the
outputs and the drains while clk is low.

The first dqsrx fed DQS and its mean straight into two mirror comparators.
DQS drove the mirror side of one comparator and the output side of the other,
so clke and clko differed by 36 ps and the delay was 310 ps at tt. A
resistor-loaded preamplifier now drives both comparators from a differential
signal.

A diode-connected PMOS load in that preamplifier put its outputs at 0.45 V
with 180 uA a side, and the input pair went into triode. Poly resistor loads
of the bias resistor's kind replaced it.

A dqsrx made of a self-biased inverter behind the input capacitor and a chain
of diode-loaded inverters took 40 to 100 ps a stage at tt and 300 ps in all.
It was dropped in favour of the preamplifier and comparators.

With three loaded stages, dqsdly moved rising edges 556 ps and falling edges
419 ps at ss (dqsdly bench), which would have changed the strobe window by
137 ps across the code. Loading four stages, two of each edge direction,
brought the two ranges to within 40 ps.

A six-level binary switch tree in vref with 2 pF at its output settled to the
lowest tap in 180 ns, and the slicers' kickback lifted that tap by 41 mV
(vref bench), because six switches in series left up to 16 kohm behind the
tap. Two one-hot levels with NMOS as wide as PMOS brought this to 91 ns and
7 mV.

Channel
-------

The figures in this group come from ``tests/test_channel.py``, which runs the
SPICE netlist against the analytic model.

The first ladder used 60 sections of 2.5 mm, each with its own skin cells and
dielectric branches. Its pulse peaked 1.1 % low against the analytic model,
and the crosstalk test took 28 CPU s. The accuracy is set by the LC section
length and the cost by the loss cells, so the ladder now has 120 sections with
the loss lumped every four. With the present model the DQS pulse peaks 0.48 %
low and the same test takes 13.7 CPU s.

The first coupling of 30 mm with K = 0.06 and a mutual C of 0.03 C gave only
0.8 % far-end crosstalk, because the edges reach the coupled stretch already
slowed by the line loss. The coupling was raised to 50 mm, K = 0.12 and 0.06 C,
which gave 2.7 % before the skin onset was added and gives 2.02 % with the
present model.

ngspice warned of an incomplete set of K couplings in every coupled section,
because only DQ was coupled to each neighbour. The two neighbours are now
coupled to each other by K = 0.04, with no mutual C because DQ lies between
them.

An AC deck whose only measures used ``vdb()`` failed with "no data saved",
because ngspice did not save the vectors behind those measures. The deck now
saves ``v(srx)`` and ``v(drx)`` explicitly.

Lane integration
----------------

The first lane run stopped within a few nanoseconds with "timestep too small"
at a pad diode under the KLU solver, and the default solver needed 14 Newton
iterations a step. The plain junction diodes carry a series resistance of
about 1e-9 ohm, which puts a 1e9 S conductance into the matrix. The pads now
use the kit's ESD diodes, whose junction has no internal series resistance and
sits behind a 1.11 ohm resistor, and the lane runs at about 2 iterations a
step.

The whole lane spent over three minutes in set-up before its first time step.
ngspice expands every instance of a subcircuit that takes parameters on its
own, at a cost that grows with the square of their number (3000 one-device
instances took 185 s, against 7.5 s without parameters). Every block's helper
subcircuits now come in fixed sizes with no parameters.

A long run of ones settled 0.1 V above VDD at the transmitter and took more
than 30 ns to reach VDD at the receiver. The skin term Rs sqrt(f) (1 + j)
carried an internal inductance that grows without bound towards DC, and its
lowest ladder cell had a time constant of 160 ns. The skin term now sets in at
15 MHz, where the skin depth reaches half the copper thickness, and is a fixed
internal inductance of about 0.68 uH/m below it, so a step settles within about
15 ns. Rs was raised to 0.02329 ohm/m per
sqrt(Hz) to keep 9.0 dB at 1 GHz.

The operating point of the whole lane converged under KLU to node voltages
outside the supplies (a pad at 2.6 V), and the transient started from it. The
lane now starts from discharged nodes with the supplies on (``uic``), so no
operating point is needed. With supplies ramped from zero the VREF ladder
discharged its 2 pF output, which then needed about 100 ns to settle, so the
supplies start at VDD and the VREF output and the strobe receiver's mean start
near their settled levels by ``.ic``.

The first whole-lane run at tt had 82 errors in 264 bits. Strobe coarse
position 0 put the rising strobe edge, and so the even slicer, on the odd bits,
and VREF code 22 (1.18 V) sat near the bottom of an eye centred at 1.38 V.
The bit compare counted the odd alignment as errors, as it must. Coarse
position 2, fine code 17 (about 100 ps, to the eye centre) and VREF code 37
gave no error in 266 bits at tt and ff under ``signoff run``.

Each lane run kept every node's waveform in memory, about 5 GB by the end of
the run, and five runs at once drove the machine out of memory. The lane now
saves only the vectors it reads back, and a run holds about 3 GB.

The lane bench's own runs at ss and ff first showed no error at either
corner, and those figures were wrong. Outside signoff the bench wrote the
typical-corner model header whatever corner it was given, so those runs used
tt devices at 1.8 V and 25 C with the ss or ff ZQ codes. The same lane under
``signoff run`` found 82 errors at ss. The bench now writes the header of the
corner it is given.

The ss lane under ``signoff run`` stopped with "time must increase strictly".
ngspice wrote one time point twice at a breakpoint, at 7 significant digits.
The bench now writes 12 digits and drops an exactly repeated point, and it
still refuses time that runs backwards.

Launch path
-----------

The figures in this group come from schematic runs of the lane bench and of
the launch, window and reset decks, and each note names its run.

The pad's ESD diodes were given a perimeter of 44 um. Two 1 by 20 um stripes
have a perimeter of 84 um, so the diodes' sidewall capacitance was
underestimated. Both diodes now carry 84 um.

With the DQ launch delay in the lane, short lane runs (104 bits, step limit
20 ps) showed the strobe receiver's mean settling at 0.750, 0.716 and 0.770
VDD at tt, ss and ff, while it was preset to 0.756 VDD at every corner. As the
mean settled, the phase of the even slicer's clock moved by 36, 62 and 25 ps
between 10 and 55 ns at tt, ss and ff, so bits compared in that span were
sampled at a moving instant. The mean is now preset to the settled level of
each corner, no bit is compared before the strobe has toggled for 50 ns, and
the bench fails a run whose slicer clock drifts more than 5 ps over the
compared span.

In the window deck at ss the unit windows opened only 181 to 206 ps after the
last change of their data (0.36 UI, against 0.5 UI), while the stream, dbar
and every flag were settled at least 437 ps before. The late net is down3 in
predrv, whose minimum-size NAND and inverter drive the four-slice gate driver
and change about 410 ps after dbar, because they carry the data every bit
although they were sized as a static select. The window phase cannot move
later in steps of less than 90 degrees, and 270 degrees would leave about
75 ps of hold at ss, so the fix is wider up and down select gates in predrv.
It is not made here, and the row stands open.

The launch deck at fine code 127 moved the sampling instant 0.252 UI from ff
to ss and 0.102 UI between 1.89 V, 0 C and 1.71 V, 105 C at tt, just over
0.25 and 0.1 UI. There the strobe's fine delay, 63 codes above the DQ
replica's, grows by 51 ps from ff to ss and the strobe receiver by 75 ps,
both later. At fine code 0 the two cancel (0.038 UI). A copy of the launch
deck with the replica at code 72 moved the instant 0.056, 0.159 and 0.234 UI
from ff to ss at fine codes 0, 77 and 127, so that code shares the fine
delay's error between the two ends. It is not adopted yet, because the lane
was not run again with it.
