ZQ calibration
==============

The driver impedance is set by a 6-bit code on each side (pu and pd), where a
higher code gives a stronger leg. ZQ calibration finds both codes against the
external 240 ohm 1 % resistor (RZQ) on the ZQ pin. The analog half is the
block zqcal, which holds a replica of one driver unit at one fifth of its
width, a VDD/2 reference, input swap switches and a spare slicer. The digital
half is the loop ``rtl/zq_loop.sv``, which the byte logic instantiates. Every
figure on this page comes from the schematic. No part of zqcal is drawn.

Ports
-----

=========================  ===========================================================
zqcal port                 Function
=========================  ===========================================================
pu0 .. pu5                 Pull-up code, bit 0 least significant, 1 is a stronger leg
pd0 .. pd5                 Pull-down code, same convention
step                       0 compares the pull-up with RZQ, 1 the pull-down with the
                           calibrated pull-up
swap                       1 exchanges the spare slicer's inputs
clk                        Strobe of the spare slicer, rising edge
zq                         ZQ pin, with RZQ from zq to ground
cmp                        Spare slicer output
vdd, vss                   Supplies
=========================  ===========================================================

=========================  =====  ===================================================
zq_loop port               Width  Function
=========================  =====  ===================================================
clk, rst_n                 1      Word clock (125 MHz) and asynchronous reset
start                      1      A rising edge starts a calibration
zq_cmp                     1      cmp from zqcal
zq_clk, zq_swap, zq_step   1      clk, swap and step to zqcal
pu_code, pd_code           6      Codes under test, then the calibrated codes
busy                       1      Asserted while a calibration runs
done                       1      Asserted when both codes were found
fail                       1      Asserted when a code rails, instead of done
cause                      2      0 none, 1 pull-up code rails, 2 pull-down code rails
=========================  =====  ===================================================

Both codes leave reset at 32. The parameter SAMPLES (8) sets the votes per
decision and SETTLE (4) the word clocks allowed after every code or swap
change.

Replica
-------

The replica is built from the same devices as the drvout slice. A unit is
eight slices in parallel, so a fifth of a unit is 1.6 slices. Every
transistor of the replica is the slice's transistor at 1.6 times its width
and the same length. Every poly resistor of the slice becomes eight parallel
strings of five identical copies (``m=8`` on each of five in series), which
gives exactly a fifth of the unit's conductance, heads included, at every
corner. When the replica matches 240 ohm, each of its transistors carries a
fifth of the unit's current at the same voltage, so the replica sits at the
unit's bias point. Each resistor copy in a string sees a fifth of the slice
resistor's voltage, which matters only as far as the kit models a voltage
coefficient. The test ``tests/test_calib.py`` compares the
replica with drvout_slice1 device by device, so a resized drvout leg fails
the tests until the replica follows it.

zqcal holds three replica halves. A pull-up drives zq during step 0. A second
pull-up and a pull-down face each other on an internal node (mid) during
step 1. Each half is switched by its data switch, which is held on in the
step that uses it and off in the other, so the block draws about 3.75 mA
from one pair at a time while calibrating. The code inputs are buffered
inside zqcal. pu is inverted for the PMOS code switches, and pd passes
through two inverters.

Reference and compare
---------------------

Two res_high_po resistors of 1.41 um by 30 um (about 7.2 kohm each at tt) split the
supply, and two 10 um by 10 um MIM capacitors, one to each rail, hold the
tap. The node under test (zq in step 0, mid in step 1) and the reference pass
through equal transmission gates, then through the swap switches, to the
spare slicer, which is an instance of the data slicer cell. The spare
slicer's clock is buffered inside zqcal.

=====  =====  ===============================  =======================================
step   swap   cmp is 1 when                    The code must rise when
=====  =====  ===============================  =======================================
0      0      zq is above VDD/2                cmp is 0 (pull-up too weak)
0      1      zq is below VDD/2                cmp is 1
1      0      mid is above VDD/2               cmp is 1 (pull-down too weak)
1      1      mid is below VDD/2               cmp is 0
=====  =====  ===============================  =======================================

The slicer's own offset enters with opposite signs in the two swap states,
so a straight search and a swapped search trip on either side of the true
code by the same amount.

Loop
----

Each search is a 6-bit successive approximation from code 32. For every
trial code the loop waits SETTLE word clocks, strobes the spare slicer eight
times (one strobe every two word clocks, sampled a full clock after its
rising edge), and takes the majority of the eight decisions. A tie counts as
"too strong". The trip code of a search is the highest code judged too weak.

The loop searches the pull-up with straight inputs and then swapped, and
keeps the rounded-up mean of the two trip codes. It then does the same for
the pull-down, with the calibrated pull-up on the other side of mid. A trip
code of 0 or 63 in any search means the code rails. The loop then stops with
fail and the cause of that step, and keeps the railing code on that side. A
full calibration takes 24 decisions, about 4.2 us at 125 MHz.

You can run the loop alone on a behavioural comparator with an offset and
1 mV of noise. The bench ``tests/rtl/zq_loop_tb.sv`` checks offsets of
-30, 0 and +30 mV, three corner-like targets, each of the four railing cases
and a new calibration after a failure. It runs under pytest as
``tests/test_zq_loop.py``.

Testbench
---------

The calib bench (``benches/calib.py``) runs the real loop on transistors and
then measures the driver at the codes it found. It is the sign-off bench of
the rows zq_pullup, zq_pulldown, their mismatch rows and slicer_offset_sigma.

#. The bench compiles ``rtl/zq_loop.sv`` with Icarus and loads it into
   ngspice through d_cosim. One transient of 4.6 us runs zqcal, the ZQ pad
   block and RZQ ({rzq_ohm} of the corner) with the loop in the circuit.
   The logic's outputs reach zqcal through 1 kohm (100 ohm for the strobe)
   with 100 ps edges.
#. It prints every trial code with its majority decision, the trip codes of
   the four searches and the final codes.
#. A DC run of drvout gives the unit's pull-up and pull-down impedance at the
   final codes, with the pad pulled to VDD/2 and the equaliser off, as in the
   driver's impedance bench.
#. A trip search of twelve bisection steps over +-40 mV, at a common mode of
   0.75 VDD, gives the data slicer's input-referred offset.

You run it at one corner with ``python3 benches/calib.py --corner tt``, and
the crossed corners of ``model/spice.py`` are accepted too. Runs go to
``build/calib/CORNER``. Under sign-off, use
``signoff sim signoff/eisq.toml calib --corner tt -j 1`` and add
``--samples N`` for the mismatch rows. The bench exits non-zero when a
simulation fails, when the loop has not finished by the end of the
transient, when the trip search does not bracket the trip point, and when
the loop ends in fail.

=======================================  ===============================================
Figure                                   Meaning
=======================================  ===============================================
zq_pullup_ohm, zq_pulldown_ohm           Unit impedance at VDD/2 at the final codes
zq_pullup_error_pct                      Pull-up impedance against 48 ohm, in percent
zq_pulldown_error_pct                    Pull-down impedance against 48 ohm, in percent
zq_pullup_code, zq_pulldown_code         Final codes from the loop
zq_SIDE_straight_code, _swapped_code     Trip codes of each search
zq_fail, zq_cause                        The loop's fail flag and cause
slicer_offset_mv                         Data slicer offset, positive when inp must be
                                         higher than inn to trip
=======================================  ===============================================

The rows on these figures are listed below. Each of the first three lines
also has a mismatch row over eight samples at tt.

===========================================  =====================================  =======================
Rows                                         Limit                                  Source
===========================================  =====================================  =======================
zq_pullup, zq_pulldown                       43.2 to 52.8 ohm                       specification
zq_trained_pullup_code, ..._pulldown_code    3 to 60                                budget of the plan
zq_pullup_accuracy, zq_pulldown_accuracy     within 3.5 % of 48 ohm (one step of    budget of the plan
                                             2.5 % plus RZQ's 1 %)
slicer_offset_sigma                          printed only (stretch)                 specification
===========================================  =====================================  =======================

Results
-------

The corner runs below are ``signoff sim signoff/eisq.toml calib --corner
tt,ss,ff -j 1 --samples 0`` on the resized drvout legs. RZQ is 240, 242.4 and
237.6 ohm at tt, ss and ff. Each run took 44 to 50 CPU seconds.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss           ff
=========================================  ===========  ===========  ===========
Pull-up trip, straight / swapped           26 / 26      36 / 36      19 / 19
Pull-down trip, straight / swapped         26 / 26      43 / 43      16 / 16
Final codes, pull-up / pull-down           26 / 26      36 / 43      19 / 16
Pull-up impedance                          48.71 ohm    48.95 ohm    47.75 ohm
Pull-down impedance                        48.72 ohm    49.42 ohm    47.95 ohm
=========================================  ===========  ===========  ===========

Without mismatch the spare slicer has no offset, so both searches of a step
agree. With mismatch they part and the mean removes the difference.

The mismatch rows come from ``signoff sim signoff/eisq.toml calib --corner tt
-j 1 --samples 8``. signoff writes each sample's seed and the kit's mismatch
switch into the header, so every device of zqcal, drvout and the slicers has
its own draw in each sample. The straight and swapped trip codes differ by up
to four codes, which is twice the spare slicer's offset at a node slope of
roughly 7 mV a code. The final codes still move between 25 and 28, because
the replica's own mismatch against drvout is not cancelled by the swap.

======  ===============  ===============  ========  =====================  ===========
Sample  Pull-up trips    Pull-down trips  Codes     Impedance PU / PD      Slicer
        straight / swap  straight / swap  PU / PD   (ohm)                  offset (mV)
======  ===============  ===============  ========  =====================  ===========
1       28 / 27          27 / 28          28 / 28   47.36 / 47.63          -9.52
2       29 / 25          24 / 28          27 / 26   48.14 / 48.63          7.73
3       24 / 26          27 / 25          25 / 26   49.54 / 48.37          -4.07
4       26 / 26          25 / 25          26 / 25   48.64 / 49.38          14.15
5       28 / 26          25 / 27          27 / 26   48.03 / 48.56          -3.06
6       25 / 25          27 / 27          25 / 27   49.43 / 48.17          -7.20
7       27 / 27          27 / 27          27 / 27   48.25 / 47.95          3.70
8       28 / 26          24 / 26          27 / 25   47.93 / 49.34          -3.45
======  ===============  ===============  ========  =====================  ===========

Over the eight samples at tt the pull-up spans 47.36 to 49.54 ohm and the
pull-down 47.63 to 49.38 ohm, and the data slicer's offset has a sigma of
8.05 mV, inside the plan's 10 mV. The same eight samples were also run at ss
and ff with ``signoff sim signoff/eisq.toml calib --corner tt,ss,ff -j 1
--samples 8``, which gave the spread below over all 24 samples.

=======================================  ===========================  ===================
Figure over 24 samples                   Range                        Limit
=======================================  ===========================  ===================
Pull-up impedance                        47.01 to 49.59 ohm           43.2 to 52.8 ohm
Pull-down impedance                      47.40 to 49.38 ohm           43.2 to 52.8 ohm
Pull-up against 48 ohm                   -2.07 to +3.31 %             within 3.5 %
Pull-down against 48 ohm                 -1.26 to +2.87 %             within 3.5 %
Trained codes                            15 to 45                     3 to 60
Data slicer offset sigma (per corner)    7.95 to 8.10 mV              10 mV (plan)
=======================================  ===========================  ===================

The pull-up accuracy keeps only 0.19 % of margin at ss sample 3, where the
replica's own mismatch adds to the half step of rounding.

The crossed corners were run once outside sign-off with
``python3 benches/calib.py --corner C``, with RZQ at 242.4 ohm on the slow
devices and 237.6 ohm on the fast ones. Every one of them met 43.2 to
52.8 ohm on both sides.

=================  =============  ==========================  ============================
Corner             Codes PU / PD  Impedance PU / PD           Condition
=================  =============  ==========================  ============================
ss_cold            40 / 33        48.56 / 49.17 ohm           ss, 1.71 V, 0 C, high R and C
ff_hot_low         22 / 25        48.35 / 48.85 ohm           ff, 1.71 V, 105 C, low R and C
ss_low_passives    30 / 32        49.16 / 49.70 ohm           ss, 1.71 V, 105 C, low R and C
ff_high_passives   25 / 28        47.64 / 48.10 ohm           ff, 1.89 V, 0 C, high R and C
=================  =============  ==========================  ============================

Fault
-----

The fault ``tests/faults/zqcal_reference_ratio.patch`` draws the top
reference resistor 40 um long instead of 30 um. The reference then sits near
0.43 VDD and the loop sets the pull-up about a third too weak. On a patched
copy, ``signoff sim signoff/eisq.toml calib --corner tt,ss,ff -j 1
--samples 0`` gave pull-up codes 12, 19 and 6 and zq_pullup_ohm of 61.58,
62.82 and 61.08 ohm, so the row zq_pullup fails at every corner. The
pull-down stayed within 48.7 to 50.0 ohm, because it is compared with the
pull-up on the same reference. The ``[[fault]]`` entry itself was not run
through ``signoff run --only faults``, because that check first reruns every
row of the configuration, the lane included.

Limits
------

The loop's resolution is one code step, about 2.5 % at the worst corner, and
RZQ adds its 1 %. zqcal has no enable, so one replica pair draws about
3.75 mA whenever the block is powered, also after calibration. The ESD diodes of the ZQ pad leak in parallel with RZQ, and
the reference resistors' ratio error enters the code directly. Neither
supply noise nor slicer noise was simulated, because ngspice's devices are
silent in a transient. The majority vote was exercised with noise only on the
behavioural comparator.
