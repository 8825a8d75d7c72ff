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

Both codes leave reset at 32. Three parameters set the timing of a trial.

=============  =======  ==========================================================
Parameter      Default  Function
=============  =======  ==========================================================
SAMPLES        8        Votes per decision
SETTLE         48       Word clocks after a code or swap change (384 ns)
STEP_SETTLE    96       Word clocks after the change from pull-up to pull-down
=============  =======  ==========================================================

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
swap does not cancel. The capacitors slow the inputs, because the select and
swap switches have little drive at mid-rail. After a one-code pull-up step
(about 6.5 mV) inp and inn settle with the time constants below, fitted by
``python3 benches/calib.py --corner C --input-step 38 39`` with the bench of
commit bfcd949 (schematic zqcal, no strobe).

==================  ===============
Corner              Time constant
==================  ===============
tt                  12.8 ns
ss (105 C)          15.2 ns
ss, 1.71 V, 0 C     70.4 ns
==================  ===============

The slowest of them sets the loop's wait. Larger steps settle more slowly
still near their end. In the loop run at ss, 1.71 V and 0 C with inp and inn
saved (``python3 benches/calib.py --corner ss_cold --inputs``, commit
bfcd949), the trial after a search's first 16-code step still moves by
1.5 mV over its votes, 50 mV away from its decision, and no vote sees less
than 1.70 mV. The change from pull-up to pull-down hands the slicer's node
input from zq to mid, and inp jumps by about 145 mV there. Each strobe also
kicks charge into inp and inn, and the kickback decays with the inputs' time
constant. At ff, in a loop that waited 48 words without strobing (a version
between commits 209b370 and bfcd949, not kept), the first strobe of a trial
left the node input about 1.7 mV lower against the reference at the next
strobe. The loop therefore keeps the slicer strobed at one rate through a
whole calibration, so that every vote sees the same kickback.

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

Each search is a 6-bit successive approximation from code 32. The spare
slicer is strobed every two word clocks from start to end. For every trial
code the loop waits SETTLE word clocks (STEP_SETTLE for the first pull-down
trial), and the eight strobes after the wait are the trial's votes, each
sampled a full clock after its rising edge. The strobes during the wait are
not counted. The majority of the eight votes decides, and a tie counts as
"too strong". The trip code of a search is the highest code judged too weak.

The loop searches the pull-up with straight inputs and then swapped. The
crossing of each search lies between its trip code and the next code, half a
code above the trip code on average, and the slicer's offset moves the two
crossings by the same amount in opposite directions. The loop therefore keeps
the code nearest the mean of the two crossings, (straight + swapped + 1) / 2.
When the two trip codes have an odd sum, this is a whole code. When the sum
is even, which includes two equal trip codes, the mean falls halfway between
two codes, and such ties round down and up in turn. The first tie after
reset rounds down, and the order carries on through later calibrations until
the next reset. A pull-up rounded up moves the pull-down's crossing up by
about a code, so the first tie rounds down to keep the pull-down away from
its top rail. Without mismatch both searches of a step trip at the same code,
so the pull-up keeps its trip code and the pull-down, the second tie, the
code above its trip code.

The loop then does the same for the pull-down, with the calibrated pull-up on
the other side of mid. A trip code of 0 or 63 in any search means the code
rails. The loop then stops with fail and the cause of that step, and keeps
the railing code on that side. A full calibration takes 24 trials of 66 word
clocks and the longer wait of the first pull-down trial, 13.1 us at 125 MHz.

You can run the loop alone on a behavioural comparator with an offset and
1 mV of noise. The bench ``tests/rtl/zq_loop_tb.sv`` checks offsets of
-30, 0 and +30 mV, three corner-like targets from reset, the strobes of every
trial, each of the four railing cases and a new calibration after a failure.
A comparator that trips at set codes then checks the rounding: whole means
with the lower trip code straight and swapped, ties of either order on
either side rounding down and up in turn across calibrations, and the first
tie after a reset rounding down again. It runs under pytest as
``tests/test_zq_loop.py``.

Testbench
---------

The calib bench (``benches/calib.py``) runs the real loop on transistors and
then measures the driver at the codes it found. It is the sign-off bench of
the rows zq_pullup, zq_pulldown, their mismatch rows and slicer_offset_sigma.

#. The bench compiles ``rtl/zq_loop.sv`` with Icarus and loads it into
   ngspice through d_cosim. One transient of 13.6 us runs zqcal, the ZQ pad
   block and RZQ ({rzq_ohm} of the corner) with the loop in the circuit.
   The logic's outputs reach zqcal through 1 kohm (100 ohm for the strobe)
   with 100 ps edges.
#. It prints every trial code with its majority decision, the trip codes of
   the four searches and the final codes. A trial whose eight votes
   disagree is printed with its votes, and zq_split_trials counts such
   trials.
#. A DC run of drvout gives the unit's pull-up and pull-down impedance at the
   final codes, with the pad pulled to VDD/2 and the equaliser off, as in the
   driver's impedance bench.
#. A trip search of twelve bisection steps over +-40 mV, at a common mode of
   0.75 VDD, gives the data slicer's input-referred offset.

You run it at one corner with ``python3 benches/calib.py --corner tt``, and
the crossed corners of ``model/spice.py`` are accepted too. ``--inputs``
saves inp and inn in the loop run and prints the largest change of the
inputs over a trial's votes and the smallest input at a vote, and
``--input-step FROM TO`` runs only a pull-up code step without strobes and
prints the inputs' time constant. Runs go to
``build/calib/CORNER``. As sign-off runs it, use ``make bench NAME=calib
CORNER=tt``, which puts the project's Python first on PATH, and add
``SIM_OPTIONS="--samples N"`` for the mismatch rows. The bench exits non-zero when a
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
zq_split_trials                          Trials whose eight votes disagree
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
zq_votes_agree                               0 split trials                         design review
zq_votes_agree_supply_temp                   0 split trials, at ss and ff over 0    design review
                                             and 105 C and 1.71 and 1.89 V
zq_pullup_supply_temp,                       43.2 to 52.8 ohm, at the same eight    specification's limit,
zq_pulldown_supply_temp                      points                                 design review
===========================================  =====================================  =======================

Results
-------

The figures below come from ``signoff sim signoff/eisq.toml calib --corner
tt,ss,ff -j 3`` on the working tree on top of commit 209b370, with the loop
and bench of commit bfcd949 (schematic zqcal, slicer and pad with the
extracted drvout). RZQ is 240, 242.4 and 237.6 ohm at tt, ss and ff. The
same command ran the supply and temperature points of the rows below at tt,
ss and ff (those at tt are not listed here). The tt, ss and ff runs took 105
to 120 CPU seconds and the others up to 143 CPU seconds, on a machine shared
with other runs, against 28 to 33 CPU seconds for the loop of commit 209b370,
which waited 4 words and strobed only to vote. The calib-mc run below ran
these points again on commit a99aa34 and gave the same figures.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss           ff
=========================================  ===========  ===========  ===========
Pull-up trip, straight / swapped           26 / 26      36 / 36      19 / 19
Pull-down trip, straight / swapped         25 / 25      43 / 43      15 / 15
Final codes, pull-up / pull-down           26 / 26      36 / 44      19 / 16
Pull-up impedance                          48.49 ohm    48.64 ohm    47.44 ohm
Pull-down impedance                        48.23 ohm    48.08 ohm    47.53 ohm
Against 48 ohm, pull-up / pull-down        +1.02 /      +1.34 /      -1.17 /
                                           +0.48 %      +0.17 %      -0.98 %
Trials with split votes                    0            0            0
=========================================  ===========  ===========  ===========

Without mismatch the spare slicer has no offset, so both searches of a step
trip at the same code, and each mean is a tie. The pull-up's tie, the first
after reset, keeps the trip code, and the pull-down's rounds up to the next
code. The pull-up codes are those of the loop before, and each pull-down code
is one higher.

=================  =============  ==========================  ===================  ======
Point              Codes PU / PD  Impedance PU / PD (ohm)     Against 48 ohm (%)   Split
=================  =============  ==========================  ===================  ======
ss, 1.71 V, 0 C    38 / 33        49.30 / 48.55               +2.70 / +1.14        0
ss, 1.89 V, 0 C    30 / 30        48.89 / 48.74               +1.85 / +1.55        0
ss, 1.71 V, 105 C  36 / 44        48.64 / 48.08               +1.34 / +0.17        0
ss, 1.89 V, 105 C  30 / 40        48.87 / 48.36               +1.81 / +0.75        0
ff, 1.71 V, 0 C    24 / 18        48.26 / 47.62               +0.54 / -0.80        0
ff, 1.89 V, 0 C    19 / 16        47.44 / 47.53               -1.17 / -0.98        0
ff, 1.71 V, 105 C  23 / 26        47.64 / 47.55               -0.75 / -0.94        0
ff, 1.89 V, 105 C  19 / 24        47.45 / 47.09               -1.15 / -1.89        0
=================  =============  ==========================  ===================  ======

Every point meets 43.2 to 52.8 ohm with every trial's votes agreeing. The
least margin against the plan's 3.5 % is 0.80 %, on the pull-up at ss,
1.71 V and 0 C. There the loop of commit 209b370 split 4 of its 24 trials
(the last pull-up trial at code 39 voted 11110000 in both searches) and
ended at 38 / 32 (49.30 / 49.19 ohm).

Over mismatch, ``make calib-mc SWEEP_JOBS=3`` ran 30 samples at tt, ss and
ff and 30 at ss, 1.71 V and 0 C, on the working tree on top of commit
a99aa34. Its table in the Sweeps document is stamped 04de6f1, a commit that
landed during the run and changed no file that the calib bench reads. signoff
writes each sample's seed and the kit's mismatch switch into the header, so
every device of zqcal, drvout and the slicers has its own draw in each
sample. The 120 runs and the nominal runs beside them took 105 minutes on
three cores of a shared machine.

=================  ===================  ===================  ==============  ===================
Point              Pull-up against      Pull-down against    Codes PU / PD   Samples with split
                   48 ohm               48 ohm                               trials (most in one)
=================  ===================  ===================  ==============  ===================
tt                 -0.74 to +1.15 %     -1.82 to +1.81 %     26-27 / 26-27   3 (1)
ss                 -0.12 to +2.70 %     -0.33 to +2.46 %     35-37 / 43-44   3 (1)
ff                 -1.52 to +0.64 %     -2.15 to +1.72 %     18-19 / 15-16   2 (2)
ss, 1.71 V, 0 C    +1.12 to +2.97 %     -0.19 to +2.85 %     38-39 / 32-34   2 (2)
=================  ===================  ===================  ==============  ===================

Every sample met 43.2 to 52.8 ohm and the plan's 3.5 %, and the loop ended
done in all 120. The least margin is 0.54 %, on the pull-up at ss, 1.71 V and
0 C (sample 29). The data slicer's offset sigma over the 30 samples of each
point was 7.15 to 7.59 mV (trip search of the calib bench), inside
the plan's 10 mV. The sweep before, at tt, ss and ff on the working tree on
top of commit d479ce1, gave -1.52 to +2.70 % on the pull-up and -2.14 to
+3.46 % on the pull-down.

Ten samples hold one or two trials whose votes disagree, for example
11000101 or 10101010. Six of them were run again with inp and inn saved
(their header and netlist with ``--inputs``), and gave the same votes. In
five the input sat within 0.2 mV of the spare slicer's own trip point, and
each decision's kickback moved the next input across it. In the sixth (ss,
1.71 V, 0 C, sample 8), the trial after an 8-code step drifted by 0.7 mV
through its votes and crossed the trip point, a tenth of a code. The row
zq_votes_agree is judged without mismatch, and no mismatch row holds the
split trials.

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

The codes are right for the supply and temperature at which the loop ran.
Run ZQ calibration again whenever either has moved since then. To run ZQ
alone, write CTRL (0x00) with start (bit 0) and the ZQ enable (bit 2) set, the
search, centring and VREF enables (bits 3 to 5) clear and bit 1 at the PRBS
order in use, which is 0x05 for PRBS7 and 0x07 for PRBS15. Then read STATUS
(0x01) until done or fail is set, and read the codes in ZQ (0x02). The
enables keep what was written, so set bits 2 to 5 again before the next full
training. Such a run leaves the strobe, amplitude, phase and VREF codes and
the WINDOW and OFFSET registers as they were. The start clears the passed
positions and the clipped flag in STATUS. The run does disturb the data. The
start reloads every DQ's generator, the DQ drivers carry the loop's codes
under test instead of the calibrated ones while the loop runs, and the
continuous check stops and restarts with ERRORS and BITS cleared when the
sequence ends. Run it while the lane carries no data that matters.

The loop's resolution is one code step, about 2.5 % at the worst corner, and
RZQ adds its 1 %. zqcal has no enable, so one replica pair draws about
3.75 mA whenever the block is powered, also after calibration. The ESD diodes of the ZQ pad leak in parallel with RZQ, and
the reference resistors' ratio error enters the code directly. Neither
supply noise nor slicer noise was simulated, because ngspice's devices are
silent in a transient. The majority vote was exercised with noise only on the
behavioural comparator.
