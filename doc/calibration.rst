ZQ calibration
==============

The driver impedance is set by a 6-bit code on each side (pu and pd), where a
higher code gives a stronger leg. ZQ calibration finds both codes against the
external 240 ohm 1 % resistor (RZQ) on the ZQ pin. The analog half is the
block zqcal, which holds a replica of one driver unit at one fifth of its
strength, a VDD/2 reference, input swap switches and a spare slicer. The
digital half is the loop ``rtl/zq_loop.sv``, which the byte logic
instantiates. Every figure on this page comes from the schematic of zqcal,
with drvout from its extraction where the bench names it. No part of zqcal is
drawn.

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

The replica is built on the fingers of the drvout stage. A unit is eight
slices in parallel, so a fifth of a unit is 1.6 slices. Every transistor of
the replica has the finger width and length of its drvout_slice1 device, so
it sits in the same model bin as the stage's, and 1.6 times its finger count
rounded to whole fingers. Only the weight 16 and 32 pull-up code switches
(8 and 16 fingers of 4.03 um) come out exact. Each leg holds a string of five
copies of every resistor that a unit has in that leg, at that resistor's
width. These are two strings for the two drvout_slice1 segments and one each
for drvout_slice2 and drvout_slice4 (three strings of the 5.73 um resistor in
the base and weight 32 pull-up legs). The resistors thus follow the unit's own
mix of widths over the corners. Because the finger counts are rounded, the
lengths in each leg are scaled together on the kit model at tt until the leg
carries a fifth of the extracted unit leg's current with both at VDD/2. When
the replica matches 240 ohm, it then sits at the unit's bias point. Each
resistor copy in a string sees a fifth of the stage resistor's voltage, which
matters only as far as the kit models a voltage coefficient.

=====================  =====================  =====================  =====================
Replica against unit   tt                     ss                     ff
=====================  =====================  =====================  =====================
Pull-up                +0.01 % (code 26)      -0.23 % (code 36)      +0.12 % (code 19)
Pull-down              -0.02 % (code 26)      -0.37 % (code 43)      +0.04 % (code 16)
=====================  =====================  =====================  =====================

The table gives the replica's impedance times five against unit 0 of the
extracted drvout at the same code, both held at VDD/2, from a DC deck run
outside sign-off on the working tree on top of commit 267d89f (schematic
zqcal with the extracted drvout). A negative figure means that the stage is
stronger than the replica says. The replica drawn before on fingers of 0.8 to
2.0 um gave -0.41, -0.62 and -0.60 % on the pull-up and -0.93, -1.37 and
-0.79 % on the pull-down. Note that a change to the drvout legs needs a new
length trim of the replica.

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

Each slicer input (inp and inn) carries a matched 15.6 um by 15.6 um MIM
capacitor to vss, about 0.5 pF. Without them, the slicer's kickback through
the swap and select switches left an offset of up to three codes that the
swap does not cancel. The capacitors slow the inputs. At ss an input follows
a code change with a time constant of about 15 ns, so about 7 % of the step
is left at the first strobe of a trial and 2 % at the second. A strobe moves
the input difference by at most 0.4 mV, and this has settled again before
the next strobe 16 ns later, so the last strobes of a trial see the same
input. These figures come from the ss loop deck of the calib bench with inp
and inn saved and a 20 ps step limit, run outside sign-off on the working
tree on top of commit 18d95cf (schematic zqcal). That run stopped at 1.09 us
on a time step too small, after the six trials of the straight pull-up
search, while the bench itself (2 ns step limit) runs to the end.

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

The figures below come from ``signoff sim signoff/eisq.toml calib --corner
tt,ss,ff -j 2`` on the working tree on top of commit 18d95cf, with the replica
on the stage's fingers and the kickback capacitors on the spare slicer's
inputs (schematic zqcal with the extracted drvout). RZQ is 240, 242.4 and
237.6 ohm at tt, ss and ff. Each corner run took 38 to 48 CPU seconds.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss           ff
=========================================  ===========  ===========  ===========
Pull-up trip, straight / swapped           26 / 26      36 / 36      19 / 19
Pull-down trip, straight / swapped         25 / 25      43 / 43      15 / 15
Final codes, pull-up / pull-down           26 / 25      36 / 43      19 / 15
Pull-up impedance                          48.49 ohm    48.64 ohm    47.44 ohm
Pull-down impedance                        48.96 ohm    48.63 ohm    48.48 ohm
=========================================  ===========  ===========  ===========

Without mismatch the spare slicer has no offset, so both searches of a step
agree. Each trip is the highest code that is still too weak, so the
impedance after ZQ lies up to one step above 48 ohm before RZQ's own offset.
At ff the pull-up now trips at 19 instead of 18 (-1.17 % against +0.51 %
before the kickback capacitors), the only nominal figure that moved.

The mismatch rows run eight samples a corner in the same command. signoff
writes each sample's seed and the kit's mismatch switch into the header, so
every device of zqcal, drvout and the slicers has its own draw in each
sample. The straight and swapped trip codes differ by up to two codes (up to
five before the kickback capacitors), and the final codes move between 26 and
27 at tt.

======  ===============  ===============  ========  =====================  ===========
Sample  Pull-up trips    Pull-down trips  Codes     Impedance PU / PD      Slicer
        straight / swap  straight / swap  PU / PD   (ohm)                  offset (mV)
======  ===============  ===============  ========  =====================  ===========
1       26 / 25          25 / 26          26 / 26   48.47 / 48.36          -9.52
2       25 / 27          26 / 25          26 / 26   48.51 / 47.87          7.73
3       26 / 26          25 / 26          26 / 26   48.44 / 47.83          -4.07
4       26 / 26          25 / 25          26 / 25   48.45 / 49.27          14.15
5       27 / 26          26 / 26          27 / 26   47.68 / 48.25          -3.06
6       27 / 27          26 / 26          27 / 26   47.83 / 48.12          -7.20
7       26 / 27          26 / 26          27 / 26   47.80 / 48.31          3.70
8       27 / 26          25 / 26          27 / 26   47.64 / 48.41          -3.45
======  ===============  ===============  ========  =====================  ===========

Over the eight samples at tt the pull-up spans 47.64 to 48.51 ohm and the
pull-down 47.83 to 49.27 ohm, and the data slicer's offset has a sigma of
8.05 mV, inside the plan's 10 mV. The spread over all 24 samples of tt, ss and
ff is given below.

=======================================  ===========================  ===================
Figure over 24 samples                   Range                        Limit
=======================================  ===========================  ===================
Pull-up impedance                        47.27 to 48.69 ohm           43.2 to 52.8 ohm
Pull-down impedance                      47.61 to 49.27 ohm           43.2 to 52.8 ohm
Pull-up against 48 ohm                   -1.52 to +1.43 %             within 3.5 %
Pull-down against 48 ohm                 -0.82 to +2.64 %             within 3.5 %
Trained codes                            15 to 44                     3 to 60
Data slicer offset sigma (per corner)    7.95 to 8.10 mV              10 mV (plan)
=======================================  ===========================  ===================

The least margin is 0.86 %, on the pull-down at tt sample 4. Over 30 samples
a corner every sample also holds the plan's 3.5 %, at -1.52 to +2.70 % on the
pull-up and -2.14 to +3.46 % on the pull-down, as the sweeps page describes.
There the least margin is only 0.04 %, on the pull-down at ff sample 21.
Each trip is still the highest code that is too weak, so the errors lean
towards a weak leg by about half a step.

The crossed corners were run once outside sign-off with
``python3 benches/calib.py --corner C`` on the working tree on top of commit
824d293, with the kickback capacitors and RZQ at 242.4 ohm on the slow
devices and 237.6 ohm on the fast ones. Run this way, the bench reads every
file in ``spice/``, so drvout is its schematic here. Every one of them met
43.2 to 52.8 ohm and 3.5 % on both sides, the least margin being 0.76 % on
the pull-up at ss_cold. Only ff_hot_low differs from the figures this page
gave before the capacitors, by one pull-up code (22 and 48.40 ohm).

=================  =============  ==========================  ============================
Corner             Codes PU / PD  Impedance PU / PD           Condition
=================  =============  ==========================  ============================
ss_cold            38 / 32        49.32 / 49.19 ohm           ss, 1.71 V, 0 C, high R and C
ff_hot_low         23 / 25        47.64 / 48.27 ohm           ff, 1.71 V, 105 C, low R and C
ss_low_passives    30 / 33        48.94 / 47.91 ohm           ss, 1.71 V, 105 C, low R and C
ff_high_passives   24 / 27        47.99 / 48.41 ohm           ff, 1.89 V, 0 C, high R and C
=================  =============  ==========================  ============================

Fault
-----

The fault ``tests/faults/zqcal_reference_ratio.patch`` draws the top
reference resistor 40 um long instead of 30 um. The reference then sits near
0.43 VDD and the loop sets the pull-up about a third too weak. On a patched
copy of commit ba4384f, ``signoff sim signoff/eisq.toml calib --corner
tt,ss,ff -j 1 --samples 0`` gave pull-up codes 12, 19 and 6 and
zq_pullup_ohm of 61.58, 62.82 and 61.08 ohm, so the row zq_pullup failed at
every corner. The pull-down stayed within 48.7 to 50.0 ohm, because it is
compared with the pull-up on the same reference. Those figures predate the
replica on the stage's fingers and the kickback capacitors. On the present
zqcal the patch still applies (``git apply --check`` on a copy), but the
fault was not run again, and it is left to the fault check of CI. The
``[[fault]]`` entry itself was not run through ``signoff run --only
faults``, because that check first reruns every row of the configuration, the
lane included.

Limits
------

The loop's resolution is one code step, about 2.5 % at the worst corner, and
RZQ adds its 1 %. zqcal has no enable, so one replica pair draws about
3.75 mA whenever the block is powered, also after calibration. The ESD diodes of the ZQ pad leak in parallel with RZQ, and
the reference resistors' ratio error enters the code directly. Neither
supply noise nor slicer noise was simulated, because ngspice's devices are
silent in a transient. The majority vote was exercised with noise only on the
behavioural comparator.
