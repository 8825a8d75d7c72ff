Eisq DQ write lane datasheet
============================

Eisq is one DQ write lane of a DRAM interface in SKY130. A quarter-rate,
single-ended pseudo-open-drain (POD) transmitter sends 2.0 Gb/s through a
150 mm board channel into a receiver terminated to VDD, and a strobe of the
same build travels beside it. The transmitter equalises the channel with one
pull-up amplitude tap and four pull-down phase taps. Byte logic for eight DQs
and one strobe calibrates the driver impedance against the resistor that you
connect to the ZQ pin, and it trains the strobe, the equaliser and VREF of
every bit before you send data.

Design
------

The transmitter runs on the eight 500 MHz phases that you supply, 45 degrees
apart. Each DQ takes them through a launch delay that copies the strobe's own
launch chain (dqssel at position 0 and four dqsdly at fine code 108, on phases
taken 45 degrees early), so the DQ
and the strobe keep the same delay over process, supply and temperature. A
divider (div2) makes four 250 MHz word clocks one UI apart. wordreg captures
an 8-bit word from the logic, four 2:1 serialisers (ser2) split it into four
quarter-rate streams, and eqctl flags the repeated zeros and the runs of ones
on each stream. Each stream has its own unit pre-driver (predrv), which opens
its unit of the output stage (drvout) for exactly one UI.

A unit of drvout is 48 ohm in both directions and is built from eight
identical slices in four segments of one, one, two and four slices. Every
slice carries the ZQ legs, so the ZQ code scales all slices alike. In a zero
that follows a zero, the amplitude code moves that many slices from the
pull-down to the pull-up. The repeated zero settles higher and the unit stays
at its calibrated impedance. The phase taps add drive to the falling edge that
ends a run of ones, more for a longer run (one to four ones) and in four steps
of the phase code. The amplitude tap thus opens the lone one after a run of
zeros, and the phase taps open the lone zero after a run of ones.

The strobe is the same driver fed with 1010, so it toggles at 1 GHz. Its
launch phases are picked in four coarse positions half a UI apart (dqssel) and
trimmed by a 7-bit fine delay (dqsdly). At the far end, each line has its pad,
a 1 pF DRAM input and a 48 ohm termination to VDD. The strobe receiver (dqsrx)
compares DQS with its own filtered mean and clocks one StrongARM slicer on
each strobe edge. The slicers compare DQ with a tap of a kit-resistor ladder
(vref). ZQ calibration compares a one-fifth replica of a unit (zqcal) with the
240 ohm resistor through a spare slicer whose inputs are swapped on alternate
searches.

The logic (``rtl/eisq_byte.sv``) runs on a 125 MHz word clock with 16-bit words
per DQ. It holds a PRBS7 and PRBS15 generator and checker per DQ, a register
block and a sequencer that runs ZQ, the strobe and equaliser search, fine
strobe centring, a rating of each DQ's equaliser codes at the centred strobe,
VREF re-centring and a last strobe centring at the new VREF codes, each with a
time-out. Each block of the logic is a
module of its own file under ``eisq_byte``. In simulation it
trains on the Python lane model (``model/lane_model.py``), and the transistor
lane then runs on the codes it found.

Every block is a hand-written SPICE subcircuit with junction areas and
estimated wire loads, and drvout is also drawn with gdstk. Every bench that
holds drvout simulates its extraction (capacitance only) in place of the
schematic. If you need the circuits in detail, the block documents give them:
DQ driver, Transmit clock and serial path, Strobe and receiver, ZQ
calibration, Channel model, Lane model, Transistor lane and Byte logic.

Operating conditions
--------------------

=======================  ==================================================
Condition                Value
=======================  ==================================================
Supply (VDD)             1.8 V, 1.71 to 1.89 V
Temperature              0 to 105 C
Data rate                2.0 Gb/s per DQ, UI 500 ps
Input clock              eight 500 MHz phases, 45 degrees apart
Word clocks              ckw0 at 250 MHz (the logic's clk_ser), 125 MHz in
                         the logic
Channel                  the project's RLGC model of a 150 mm trace and a
                         connector, 9.0 dB at 1 GHz, 48 ohm, two neighbour
                         DQs coupled at the far end
Pads                     200 fF of pad and ESD at each end
Far end                  1 pF DRAM input, 48 ohm res_high_po to VDD
ZQ resistor (RZQ)        240 ohm, 1 %, from the ZQ pin to ground
=======================  ==================================================

The specified channel reaches 9 dB at 1 GHz in 150 mm only through a loss
tangent of 0.2, about ten times a laminate's, so most of its loss is
dielectric and rises as f. A 150 mm trace of 48 ohm microstrip on a laminate
(18 um copper on 75 um, Dk 4.3, loss tangent 0.02) loses 1.12 dB at 1 GHz
with smooth copper and 1.29 dB with rough copper by Huray's model (1.14 and
1.31 dB with the connector), from ``python -m model.channel --losses 150`` on
commit d65ba69 (model). The same trace loses 9.0 dB with the connector at
1041.9 mm. Through that laminate channel, training on the model and one
transistor lane at tt gave 0 errors in 284 PRBS7 bits, an eye of 303.1 mV and
0.77 UI at the receiver pad, and a model eye 7.3 % above the lane's
(Transistor lane, Laminate channel). That lane runs outside CI.

The termination is not trimmed, so you should expect 48.0 ohm at tt, 56.7
ohm at ss and 40.7 ohm at ff (its schematic block run in the model bench of
the whole CI run on a clean clone of commit 30cfb78). Sign-off holds every
row at the three corners below. You find the crossed corners in the block
documents.

======  =======  ======  ======  ===================  =========
Corner  Process  VDD     Temp    Resistors, caps      RZQ
======  =======  ======  ======  ===================  =========
tt      tt       1.80 V  25 C    typical              240.0 ohm
ss      ss       1.71 V  105 C   high                 242.4 ohm
ff      ff       1.89 V  0 C     low                  237.6 ohm
======  =======  ======  ======  ===================  =========

Analog ports
------------

The analog part of the lane is the set of blocks below, each one subcircuit
in ``spice/``. When you instantiate a block, give its ports in the order
listed, supplies last. Code buses are binary with bit 0 the least
significant.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Block
     - Ports
     - Function
   * - clkbuf
     - in, out, vdd, vss
     - Buffers one phase onto its loads
   * - dqssel
     - ck0, ck45 to ck315, sel0, sel1, wa0 to wa3, wb0 to wb3, vdd, vss
     - Picks the four launch phases at one of four positions
   * - dqsdly
     - in, code0 to code6, out, vdd, vss
     - 7-bit fine delay of one phase
   * - div2
     - ck0, ck90, ck180, ck270, rstn, ckw0 to ckw3, ckwb0 to ckwb3, vdd, vss
     - Four word clocks one UI apart, in order after any reset release
   * - wordreg
     - d0 to d7, ckw0, q0 to q7, vdd, vss
     - Captures the logic's word on ckw0
   * - ser2
     - d0, d1, ckw, ckwb, q, vdd, vss
     - Split-load 2:1 serialiser, one per unit
   * - eqctl
     - q0 to q3, ckw0 to ckw3, ckwb0 to ckwb3, amp0 to amp3, run0_1 to run3_4,
       vdd, vss
     - Repeated-zero flag and run-of-ones flags (1 to 4) of each bit
   * - predrv
     - d, amp, run1 to run4, wa, wb, ac0 to ac2, pc0, pc1, gp0 to gp3,
       gn0 to gn3, vdd, vss
     - One unit's window, segment gate drive and phase taps
   * - drvout
     - gpU_S and gnU_S for unit U and segment S (0 to 3 each), pu0 to pu5,
       pub0 to pub5, pd0 to pd5, pdb0 to pdb5, pad, vdd, vss
     - Output stage of the four units (drawn). It uses pub (the complement of
       the pull-up code) and pd only.
   * - pad
     - pad, vdd, vss
     - Pad metal and ESD diodes, 200 fF
   * - term
     - pad, vdd
     - 48 ohm termination to VDD
   * - vref
     - code0 to code5, vref, vdd, vss
     - Ladder and 6-bit tap for the data slicers
   * - dqsrx
     - dqs, clke, clko, vdd, vss
     - Strobe receiver, clke on the rising and clko on the falling crossing
   * - slicer
     - inp, inn, clk, q, qb, vdd, vss
     - StrongARM slicer with an SR output latch
   * - zqcal
     - pu0 to pu5, pd0 to pd5, step, swap, clk, zq, cmp, vdd, vss
     - Replica unit at 240 ohm, VDD/2 reference, swap switches, spare slicer

Logic ports
-----------

You connect the byte logic to the analog blocks as below. Per-DQ ports are
packed arrays indexed by DQ number.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Logic port
     - Width
     - Analog side
   * - ``clk_ser``, ``rst_n``
     - 1 each
     - ckw0 of the DQ div2, and the logic's asynchronous reset
   * - ``tx_bits[n]``
     - 8 per DQ
     - wordreg d0 to d7, bit 0 sent first
   * - ``rx_word[n]``
     - 16 per DQ
     - Decisions of the two slicers, bit 0 first, even bits from the slicer
       on clke
   * - ``zq_cmp``
     - 1
     - zqcal cmp
   * - ``zq_clk``, ``zq_swap``, ``zq_step``
     - 1 each
     - zqcal clk, swap and step
   * - ``pu_code``, ``pd_code``
     - 6 each
     - zqcal pu and pd, drvout pub (inverted) and pd
   * - ``amp_code[n]``, ``ph_code[n]``
     - 3, 2 per DQ
     - predrv ac0 to ac2 and pc0, pc1 of the four units
   * - ``vref_code[n]``
     - 6 per DQ
     - vref code0 to code5
   * - ``dqs_sel``, ``dqs_dly``
     - 2, 7
     - Strobe dqssel sel0, sel1 and its four dqsdly code0 to code6
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - 8, 16, 1, 16
     - Register block, on the word clock
   * - ``done``, ``fail``
     - 1 each
     - Sequencer status

Codes
-----

Every code is static while data flows, and the logic waits for the ladder and
the pipeline after a change. The figures in the last column come from the
whole CI run on a clean clone of commit 30cfb78, the run of the Sign-off
results page, with the drvout extraction in every bench that holds drvout. A
figure that is a sign-off row is named by its row there and not repeated
here.

.. list-table::
   :header-rows: 1
   :widths: 16 7 37 40

   * - Code
     - Bits
     - Effect
     - Figures
   * - ZQ pull-up, pull-down
     - 6, 6
     - A higher code gives a stronger leg. The unit conductance follows
       41 + code, on each side. The codes hold only for the supply and
       temperature at which ZQ ran, so run ZQ again when either moves (ZQ
       calibration, section Limits).
     - Calibrated impedance and codes in rows zq_pullup, zq_pulldown and
       zq_trained_pullup_code to zq_trained_pulldown_code_mismatch (calib
       bench). Span and largest step in rows zq_span and zq_step
       (zq_impedance deck).
   * - Amplitude
     - 3
     - In a repeated zero, moves that many of the eight slices to the pull-up.
     - De-emphasis at ss for codes 1 to 7: 1.2, 2.7, 4.5, 6.7, 9.6, 13.5 and
       19.7 dB (edge run of the model bench's block runs). Row deemph_range
       judges code 5, the code at which the plan names the range. Training
       chose code 2 on every DQ at tt, ss and ff.
   * - Phase
     - 2
     - Advances the falling edge after a run of n ones (1 to 4).
     - At ss after one to four ones: code 1 14, 23, 38, 59 ps, code 2 18, 31,
       47, 67 ps, code 3 31, 46, 65, 91 ps (edge run of the model bench's
       block runs). Row edge_shift_range judges code 3 after four ones.
   * - VREF
     - 6
     - Tap k is (70 + k)/140 of VDD, 0.50 to 0.95 VDD.
     - 12.9 mV a step at 1.8 V. Settling after a full-scale change in row
       vref_settle.
   * - Strobe select
     - 2
     - Launches the strobe on phases 45 degrees later per step, half a UI.
     - The DQ launch delay sits at position 0.
   * - Strobe fine delay
     - 7
     - Switches gate load onto the eight stages of each of the strobe's four
       dqsdly.
     - Range and steps in rows dqsdly_range, dqsdly_step, dqsdly_monotonic
       and dqsdly_rise_fall (dqsdly deck, schematic). The DQ launch delay
       sits at code 108 on phases one position early.

Registers
---------

You start and watch training through the register block. Addresses 0x10 to
0x4F hold six registers for each DQ, at 0x10 + 8n for DQ n. A write takes
effect on the second word edge and a read returns on the third. You find the
bit positions and reset values in the Byte logic document (Registers).

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Address
     - Name
     - Contents
   * - 0x00
     - CTRL
     - start, PRBS15 or PRBS7, enables of ZQ, search, centring and VREF
       re-centring, restart of the continuous check
   * - 0x01
     - STATUS
     - done, fail, busy, strobe span clipped, cause, step, coarse positions
       that passed
   * - 0x02
     - ZQ
     - pull-up and pull-down codes
   * - 0x03
     - TIMEOUT
     - words compared at each point, time-out of each step
   * - 0x04
     - STROBE
     - coarse position, fine delay, width of the span that set it
   * - 0x05
     - CENTRE
     - expected VREF centre, against which OFFSET is read
   * - 0x06
     - CHECK_DQ
     - the DQ that the continuous check counts; writing it restarts the check
   * - 0x07, 0x08
     - ERRORS, BITS
     - errors and bits counted by the continuous check on CHECK_DQ
   * - 0x10 + 8n
     - EQ
     - amplitude and phase codes
   * - 0x11 + 8n
     - VREF
     - VREF code
   * - 0x12 + 8n
     - WINDOW
     - lowest and highest VREF code with both slicers error-free
   * - 0x13 + 8n, 0x14 + 8n
     - EVEN, ODD
     - the same window for the slicer on clke and on clko
   * - 0x15 + 8n
     - OFFSET
     - each slicer's window centre less CENTRE, in half VREF steps

Results
-------

The `Sign-off results <results.rst>`_ page lists every row of
both configurations at every corner, supply and temperature point and
mismatch sample of one sign-off run, with its limit, figure, status and
source. ``make results`` writes it from the reports of that run, and its first
lines name the run and its commit. The page now holds the whole ``.ci/run`` on
a clean clone of commit d07dcb7, which ran ``signoff run`` on
``signoff/eisq.toml`` and ``signoff/drvout.toml``. Both ended OPEN. Of the 79
rows of eisq that gate, 73 were met, and the three stretch rows were met.

The transistor lane runs the codes that the byte logic found on the model at
the same corner, sends 296 PRBS7 bits and measures the eye over 213 of them
at the receiver pad. A run of a few hundred bits shows that the lane carries
data, not a low error rate. The Transistor lane document (Results) gives the
lane's figures at every corner from the same run, with the trained codes and
the energy of each supply.

The rows below were missed in that run and stand in ``signoff/pending``. A
row marked out of reach names its records in ``signoff/attempts``, and the
count is that of the records it names.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Row
     - Missed at
     - Records in ``signoff/attempts``
   * - drvout_output_cap
     - tt, ss and ff
     - 3 (drvout_output_cap_1 to 3), out of reach
   * - handover_overlap_low
     - ff
     - 6 (handover_1 to 6), open
   * - handover_overlap_high
     - ss
     - 6 (handover_1 to 6), open
   * - handover_overlap_low_supply_temp
     - four of the eight points at ss and ff
     - 6 (handover_1 to 6), open
   * - handover_overlap_high_supply_temp
     - two of the eight points at ss
     - 6 (handover_1 to 6), open
   * - dqsdly_rise_fall
     - ss and ff
     - 4 (dqsdly_1 to 4), out of reach
   * - zq_step_crossed
     - three of the eight points at ss and ff
     - none, open

The output capacitance of the drawn stage misses its limit at every corner,
and the stage's devices and resistor bodies alone exceed 1.0 pF at ss before
any wire. The lane still meets its eye and error rows with that load, and the
design notes (drvout layout) record the causes. The handover overlap is missed
because the pull-down gate lets go through an NMOS and the pull-up gate
through a PMOS, which track differently with temperature. The sixth attempt
meets the four handover rows at every point and is kept beside its record
until a whole run on it has passed. The dqsdly rise and
fall ranges differ because its NMOS load switch passes a rising node only to
about VDD - Vt. The four launch records (launch_1 to 4) and the two ZQ
records (zq_compare_kickback and zq_replica_fingers) are named by no row of
that run. The ZQ step at the crossed points misses the plan's 2.5 % by up to
0.2 %, because the weight 1 and 2 legs keep more of their resistance in poly.

Three budgets of the plan that are not sign-off rows are missed in the same
run and stand in ``signoff/pending``: training on the model took 221, 215 and
207 CPU s at tt, ss and ff against 3 CPU minutes, a calib bench run took 107
to 138 CPU s against 1 CPU minute, and the whole run took 3983 s against 30
minutes on 8 cores.

Against its published origin
----------------------------

The equaliser follows the mixed pull-up amplitude and pull-down phase
equalisation of *A Design of Quarter-Rate Transmitter Using Single-Ended
Signaling for Memory Interfaces*, chapter 5, whose 65 nm prototype is
measured in section 6.3. The table sets each choice here beside the published
one, so that you can see what carries over to this rate and supply.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Choice
     - Published design
     - This lane
   * - Data rate and channel
     - 16 Gb/s over a 12.5 inch FR4 trace with 14.7 dB of loss at the 8 GHz
       Nyquist frequency (section 6.3). The comparison of equalisers in
       section 5.1 was simulated at 10 Gb/s over 9.5 dB at 5 GHz.
     - 2.0 Gb/s over 9.0 dB at 1 GHz. The quarter-rate clock is 500 MHz,
       against 4 GHz there. At this rate the unit window leaves about twice
       its 0.5 UI setup budget at ss (row window_setup, Sign-off
       results).
   * - Supply and signalling
     - Terminated to ground (section 5.1). The prototype ran on a 0.9 V
       core and a 0.3 V output supply with 0.15 V of single-ended swing
       (section 6.3).
     - One 1.8 V supply, POD terminated to VDD. A one sits at VDD and a
       first zero near VDD/2, about 0.9 V of swing at the pad.
   * - Which taps act where
     - Amplitude equalisation on the pull-up data and phase equalisation on
       the pull-down data, because a zero draws no current under ground
       termination. Section 5.1 notes that the reverse suits memories
       terminated to the output supply.
     - That reverse, since a one draws no current here. The amplitude tap
       acts on the repeated zero (named for the slices it moves to the
       pull-up), and the phase taps act on the falling edge after a run of
       ones (named for the pull-down pre-driver they speed up).
   * - Amplitude tap sizing
     - A pulse of about one UI from an inverter delay adds to the transition
       bit. Its strength is a 4-bit code set by hand for the channel
       (section 5.3).
     - Eight identical slices in segments of one, one, two and four. The
       3-bit code moves 0 to 7 slices, so the share of the unit that pulls up
       in a repeated zero is exactly code/8 at every corner, and the tap needs
       no pulse generator. Training picks the code.
   * - Phase tap sizing
     - Four control signals turn on one by one along a run of identical bits.
       The edge moves by a resolution setting times their number
       (section 5.4).
     - Four run flags (1 to 4 ones) times a 2-bit step code, set in the
       pull-down pre-driver by stacks whose load depends on the codes only.
       At code 0 the edge should not depend on the run (row fall_spread,
       Sign-off results).
   * - Energy
     - 1.04 pJ/bit and 0.070 pJ/bit/dB for the transmitter alone at 16 Gb/s
       (section 6.3).
     - 18.3 pJ/bit at tt for DQ transmit (8.9, with the launch delay),
       termination (7.0), receive (0.4) and an eighth of the strobe (2.0),
       from the lane bench in the whole CI run on commit 30cfb78 (row
       energy).

Power of the amplitude tap
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the published design the non-transition bit is made by turning fewer
pull-up drivers on, which leaves the output impedance above the line's (relaxed
matching). Its simulation in section 5.1 gave 4.84 mW for the output driver
without equalisation, 17.6 % more with one amplitude tap alone, 4.93 mW with
phase equalisation alone and 4.10 mW with the mixed scheme. Every one of these
figures is set against the driver without equalisation. The 15.3 % that the
mixed scheme saves is therefore the saving of both taps together against no
equalisation, and the publication gives no saving of relaxed matching alone.

In this lane the slices that leave the pull-down in a repeated zero are
switched to the pull-up, so the unit as a whole stays at its calibrated 48 ohm
(the matched form). The termination current falls, but the moved slices carry
current from VDD straight into the pull-down. A relaxed tap would leave the
pull-up off and weaken the pull-down to reach the same level, which gives the
same termination current and no pull-up current. Its pull-down would be about
80 ohm during a repeated zero, so a reflection arriving then would not be
absorbed at the near end. The model assumes the calibrated source impedance in
every bit, so you cannot judge that from the model.

The figures below come from ``python3 benches/mixed_eq.py --params
build/signoff/eisq/spec/lane/C/model.json --codes
build/signoff/eisq/spec/lane/C/codes.json``, run on the working tree on top of
commit 39122a2 on the parameter and code files that the lane bench wrote in
the whole CI run on commit 30cfb78 (block runs on the extracted drvout,
training in Icarus, DQ 0). You can write the same two files to
``build/train/C/`` with ``make train CORNER=C``. The figures are the static
currents of the model's DC divider at the calibrated codes, with the
impedances measured at VDD/2, the corner's termination and the channel's
series resistance. The energy is over one PRBS7 period at the trained
amplitude code 2 and leaves out edges. As a check, the lane's measured
termination energy in that CI run (7.00, 5.97 and 8.40 pJ/bit) lies within
2.2 % of the termination share of the "as built" figure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss
     - ff
   * - Termination current in a repeated zero at code 0
     - 18.28 mA
     - 15.90 mA
     - 20.88 mA
   * - Termination and pull-up current in a repeated zero at code 2
     - 13.69, 3.60 mA
     - 11.93, 3.61 mA
     - 15.66, 3.55 mA
   * - Termination and pull-up current in a repeated zero at code 4
     - 9.12, 4.79 mA
     - 7.95, 4.81 mA
     - 10.43, 4.73 mA
   * - Energy, amplitude tap off
     - 8.16 pJ/bit
     - 6.74 pJ/bit
     - 9.79 pJ/bit
   * - Energy at code 2 as built (pull-up share)
     - 7.94 pJ/bit (0.79)
     - 6.67 pJ/bit (0.75)
     - 9.40 pJ/bit (0.82)
   * - Energy at code 2 with a relaxed pull-up
     - 7.15 pJ/bit
     - 5.91 pJ/bit
     - 8.58 pJ/bit

The table gives two comparisons, each with its own baseline. Against no tap,
the trained tap as built saves 1.1 to 4.0 % of the termination and pull-up
energy, and a relaxed pull-up at the same code would save 12.3 % at every
corner. That second figure is the one to set beside the published 15.3 %,
which has the same baseline, although the published figure also holds the
phase taps and the driver's switching power, both left out here. Against the
tap as built, relaxed matching alone would save the pull-up share, 0.79 pJ/bit
at tt (10.0 %), 0.75 at ss and 0.82 at ff, which is 4.3 % of the lane's 18.3
pJ/bit at tt. The energy row of the specification is met either way.

What the phase taps buy
~~~~~~~~~~~~~~~~~~~~~~~

The published simulation in section 5.1 widened a 10 Gb/s eye of 46.7 ps and
78.5 mV to 81.2 ps and 129.2 mV with phase equalisation alone, and to 85.4 ps
and 139.3 mV with both taps. Section 6.3 shows the measured 16 Gb/s eye closed
without equalisation, and open by 25 mV and 0.49 UI with the mixed scheme and
clock correction at 1.0 V and 0.6 V.

At 2 Gb/s over 9 dB the lane's eye is open without any tap. The phase taps
alone raise its height by 9 to 16 %, where the published simulation gained 65
%. The table gives the model's eye at 1e-12 (byte-wide, with both neighbours'
crosstalk, the corner's slicer noise and 2 ps rms of assumed jitter) from the
same ``benches/mixed_eq.py`` runs on the files of the CI run on commit
30cfb78. The trained codes are those of DQ 0. Across the byte, training in
that run chose phase codes 1 and 3 at tt, 1 and 2 at ss and 1 and 3 at ff.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Eye at 1e-12, height and width (model)
     - tt
     - ss
     - ff
   * - No tap
     - 189 mV, 0.56 UI
     - 181 mV, 0.56 UI
     - 192 mV, 0.56 UI
   * - Phase taps alone (code 3)
     - 215 mV, 0.64 UI
     - 211 mV, 0.60 UI
     - 209 mV, 0.60 UI
   * - Amplitude tap alone (code 2)
     - 269 mV, 0.72 UI
     - 264 mV, 0.72 UI
     - 267 mV, 0.72 UI
   * - Both, trained phase code (1, 2, 1)
     - 289 mV, 0.76 UI
     - 293 mV, 0.72 UI
     - 282 mV, 0.72 UI
   * - Both, best phase code (2, 2, 3)
     - 291 mV, 0.76 UI
     - 293 mV, 0.72 UI
     - 283 mV, 0.76 UI
   * - 13 dB channel, amplitude code 3, phase code 0
     - 106 mV, 0.52 UI
     - 99 mV, 0.52 UI
     - 107 mV, 0.52 UI
   * - 13 dB channel, amplitude code 3, best phase code (2, 2, 3)
     - 126 mV, 0.56 UI
     - 123 mV, 0.56 UI
     - 121 mV, 0.56 UI

With the amplitude tap at its trained code, the trained phase code adds 20 mV
at tt, 29 mV at ss and 15 mV at ff, and the best phase code adds 16 to 29 mV
and up to 0.04 UI. Through 13 dB the phase taps add 13 to 24 mV (12 to 24 %).
The 13 dB eyes here use the trained ZQ codes, and reach_13db of the model
bench in the same CI run uses the codes nearest 48 ohm, so the two differ by
up to 0.7 mV.

Reach
-----

The model bench sweeps the trace length at the best amplitude and phase codes
for each length. The picture plots the eye height at 1e-12 against trace
length, with the 9 dB and 13 dB lengths marked and the noise and jitter in
its title. You can draw it for any parameter file with ``python3
benches/model_bench.py --params FILE --reach PNG``. The picture here was drawn
by ``make reach`` on commit 42b1001 from the ss parameters that ``make train``
wrote on commit 76b99a1 (block runs on the extracted drvout), and the Sweeps
page (Reach) lists its points.

.. image:: model_reach.png

The table gives the same sweep at ss from ``python3 benches/model_bench.py
--params build/signoff/eisq/spec/lane/ss/model.json --reach
build/reach_ss.png``, run on the working tree on top of commit 39122a2 on the
parameter file that the lane bench wrote in the whole CI run on commit 30cfb78
(block runs on the extracted drvout), with 0.29 mV rms of slicer noise and
2 ps rms of assumed jitter.

=========  ===============  ==========  =========================
Length     Loss at 1 GHz    Eye height  Amplitude, phase codes
=========  ===============  ==========  =========================
50 mm      3.0 dB           653 mV      0, 1
100 mm     6.0 dB           446 mV      1, 2
150 mm     9.0 dB           295 mV      2, 2
175 mm     10.5 dB          222 mV      2, 3
200 mm     12.0 dB          153 mV      3, 1
217 mm     13.0 dB          124 mV      3, 2
250 mm     15.0 dB          60 mV       3, 3
300 mm     18.0 dB          closed      none opens it
=========  ===============  ==========  =========================

The byte logic trains itself on the model at these lengths too. The logic
bench's cases at tt end done and error-free at 100 mm (strobe 0/77,
amplitude 1), 150 mm (1/38, amplitude 2) and 216.7 mm (1/37, amplitude 2 or
3), with ZQ at 27/27 (``benches/logic.py`` on the working tree on top of
commit 267d89f, the model on schematic block runs of the tt parameter file
with only the trace changed). At 216.7 mm the model's receiver holds its
decisions a word, because the strobe samples after the next word can reach
the far end.

The stretch row reach_13db holds the eye at exactly 13.0 dB (216.7 mm), not
at the table's 217 mm point, and the Sign-off results page gives it for the
same CI run. The Sweeps page reports the sweep of ``make reach`` on its own
parameter files. Each stands against the 50 mV of the specification, with
the corner's slicer noise and 2 ps rms of assumed jitter. The eye stays above 50 mV to about 15 dB. These are model estimates
only. No transistor lane was run through a longer channel, and the jitter is
assumed because the bench phases are ideal sources.
