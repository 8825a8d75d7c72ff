Lane model
==========

The lane model (``model/lane_model.py``) predicts the DQ waveform at the
receiver pad, the two slicers' decisions and the spare slicer's ZQ compare
from short block runs at one corner. The byte logic trains on it, the lane
bench compares its eye with the transistor lane, and the model bench prints
the equaliser ranges and the model's eyes. You build its parameters with
``python3 -m model.characterise --corner C --out PARAMS.json``, and you load
them with ``LaneModel.load(PARAMS.json)``. For another trace length,
``python3 -m model.lane_model PARAMS.json --length-mm L --out OTHER.json``
writes a copy with only the channel's length changed. The strobe receiver's
delays in that copy still come from the strobe at the original length.

Equations
---------

The driver is characterised into a known load, 48 ohm to VDD with its own pad,
so its edges do not depend on the channel. The near-end voltage of a bit
stream is a sequence of levels with an edge at each change:

=================================  ============================================
Change at the start of bit n       Edge
=================================  ============================================
zero after a one                   fall after a run of r ones (r capped at 4),
                                   one shape for each phase code
second zero of a run               lift to the repeated-zero level, one shape
                                   for each amplitude code
one after a single zero            rise from the full zero
one after a repeated zero          rise from the repeated zero, one shape for
                                   each amplitude code
=================================  ============================================

Each edge is stored as a shape from 0 to 1 on a 2 ps grid over one UI, and the
levels (one, zero, and the repeated zero at each amplitude code) are stored
once, so a long pattern never drifts. Levels at other ZQ codes are scaled by
the DC divider of the leg impedances against the load.

The channel is applied in Python in the frequency domain. With the driver
taken as a Norton source of admittance Y_d = 1/R_d + j w C_d (R_d from the
impedance run at the corner's ZQ codes, C_d from drvout and the pad), the
far-end voltage over the voltage measured into the bench load R_L is

    H(f) = (Y_d + 1/R_L) / (Y_d + Y_in) * 1 / (A + B Y_far)

where A, B, C and D are the chain parameters of trace and connector
(``model.channel.network``), Y_far = 1/R_term + j w C_far is the far end
(termination, pad and DRAM input, each from a block run), and
Y_in = (C + D Y_far) / (A + B Y_far). Each edge shape is filtered by H and
integrated into a far-end step response over 40 UI, after which it is taken as
settled. The far-end voltage is then

    v(t) = VDD + H(0) L[K] + sum over k of dL_k (g_k(t - k UI) - H(0))

with K the bit whose start last passed, dL_k the level change at bit k and
g_k the step response of its edge type. Crosstalk from a neighbour is the same
sum with the neighbour's bits and the coupled-line FEXT transfer
(``model.channel.coupled_network``, S42 between 48 ohm ports) in place of H.

The strobe is the same driver fed with 1010 through the same channel. A
decision is taken where the strobe crosses its own mean at the far end, plus
the strobe receiver's delay for that edge, plus the strobe's launch offset
against the DQ:

    offset = t_dqssel + dqs_sel UI / 2 + t_dqsdly(dqs_dly) - t_launch

The DQ launch delay t_launch is built as ``benches/lane.py`` builds it, from
``LAUNCH_SEL``, ``LAUNCH_CODE`` and ``LAUNCH_EARLY_DEGREES`` in
``model/stimulus.py``: dqssel at position 0 and dqsdly at code 108, on bench
phases taken 45 degrees early, so t_launch = t_dqssel + LAUNCH_SEL UI / 2 +
t_dqsdly(108) - UI / 2. The clkbuf stages before and after are the same on
both paths and cancel.

Even decision j is taken at R + j UI and odd decision j at R + j UI + d, where
R is the rising-edge instant modulo 2 UI and d is the falling edge's distance
from R + UI. A decision compares the far-end voltage, with the neighbours'
crosstalk, Gaussian noise and Gaussian sampling jitter, against the VREF tap
less the slicer's own offset.

Receiver
--------

``LaneModel.receiver(dq, seed)`` gives one DQ's two slicers, which the byte
logic's testbench feeds with the bits of each word as they are sent. A push
of n bits returns n decisions. They belong to the n bits that end
``receiver.latency`` bits before the last bit pushed, and decisions before
bit 0 read as ones, the level of the idle line.

The latency is a whole number of words that the channel sets when the
receiver is made (``LaneModel.receiver_latency_bits``). It is none while, at
every strobe code, the last bit of a word is sampled before the next word can
reach the far end, and one word (16 bits) otherwise. The strobe instant R + j
UI (+ d) can lie up to 3 UI after the start of the bit that it samples, and
the voltage there depends on every bit that has started by then, so a word
always suffices. The tt, ss and ff files of ``tests/cases`` at 150 mm and the
100 mm file need no delay, and the 216.7 mm file needs a word. A push that
would still need bits not yet sent raises an error.

Each bit is decided with the codes and slicer offsets of the push that sent
it. That push also draws the bit's noise and jitter, after the neighbours'
bits, so for a given seed and the same pushes a bit's decision does not
depend on when the receiver returns it. The byte logic's checker sees a held
word as 16 more bits of round trip. At 216.7 mm its error-free latency is
inside the checker's window of 24 to 54 bits.

``LaneModel.byte_receiver(seeds)`` gives the eight DQs' receivers side by
side: a push takes a row of bits and an amplitude, phase and VREF code for
each DQ, and returns a row of decisions for each. DQ k draws from its own
generator, seeded with ``seeds[k]``, in the same order as a receiver of that
DQ alone, so the byte's decisions are those of eight ``receiver(k,
seeds[k])`` fed the same pushes. A push with ``wanted=n`` makes only the
last n decisions and returns ones before them; it still draws the noise and
jitter of every bit, so later decisions do not change. The byte logic's
testbench uses both, because it keeps only the last word of each push.

Block runs
----------

``model/characterise.py`` runs five decks at the corner, with the kit header
and block netlists that signoff supplies when it runs the bench.

===========  ==================================================================
Deck         What it gives
===========  ==================================================================
passives     Unit impedance at VDD/2 at codes 0, 1, 2, 4, 8, 16, 32 and 63
             (every other code is the sum of its legs' conductances, checked
             at 63), drvout and pad capacitance, far-end pad and DRAM input
             capacitance, termination resistance
edges        Four predrv, drvout and pad into 48 ohm to VDD, 88 bits: for
             each phase code the falls after runs of 1 to 4 ones, rises and
             two repeated zeros at two amplitude codes
strobe       dqssel at position 0 into dqsdly, and dqsdly at nine codes across
             its range, interpolated and checked at an alternate-bit code
offsets      17 slicers with kit mismatch on one staircase of input
             differences (16 data slicers and the spare)
receiver     VREF taps at all 64 codes, and the noise of the slicer's input
             pair and tail held in the integration phase (no KLU)
dqsrx        The strobe receiver and both slicer clocks, driven by the
             model's far-end strobe, for the delay of each edge
===========  ==================================================================

The parameter file is JSON. It names the command that made it and the corner,
and ``LaneModel.load`` refuses a missing, empty or garbled file, or one with a
missing or misshapen table.

Noise and jitter
----------------

The statistical eye is taken at a bit error ratio of 1e-12 from 4095 PRBS15
bits and two neighbours with their own PRBS15 streams. Each decision sees
Gaussian noise of the slicer's input-referred noise and Gaussian sampling
jitter of 2 ps rms, converted to volts by the slope at that instant. The noise
is integrated from 1 MHz to 2.5 GHz, the bandwidth of a 200 ps integration.
The jitter is assumed, not simulated, because the bench phases are ideal
sources. Only the worst 512 ones and zeros at each phase enter the error sum.

Model bench
-----------

``python3 benches/model_bench.py`` runs the block runs at the corner that
signoff gives (or ``--corner``), builds the model and prints the figures
below. ``make bench NAME=model CORNER=ss`` runs it as sign-off does, with the
project's Python first on PATH. Row deemph_range judges the de-emphasis at
amplitude code 5, the code at which the plan names the range, and not the
trained code (2 at every corner in the whole CI run on commit 30cfb78).

==========================  ===================================================
Figure                      Meaning
==========================  ===================================================
deemph_range_db             de-emphasis at amplitude code 5, from the levels
                            of the transistor edge run
edge_shift_range_ps         advance of the fall after four ones at phase code
                            3 against phase code 0, at half swing
edge_shift_run1..4_ps       the same after runs of 1 to 4 ones
phase_selectivity_pct       advance after one one over that after four
fall_spread_ps              spread of the falls after 1 to 4 ones at phase
                            code 0
eye_height_off_mv, ...      PRBS7 eye and 1e-12 eye at codes 0 and 0
eye_height_best_mv, ...     the same at the amplitude and phase codes with the
                            tallest 1e-12 eye
eye_height_13db_mv          1e-12 eye through a 13 dB channel (217 mm), best
                            codes
==========================  ===================================================

Use ``--params FILE`` to skip the block runs, and ``--reach PNG`` to draw the
reach curve. ``doc/model_reach.png`` was drawn by ``make reach`` on commit
42b1001 from the ss parameters that ``make train`` made on the extracted
drvout on commit 76b99a1, and the Sweeps page (Reach) lists its points (124 mV
at 1e-12 through 13 dB).

.. image:: model_reach.png

Agreement with the lane
-----------------------

The lane bench compares its eye at the receiver pad with
``model.eye(bits, codes, skip=WARMUP_BITS)`` for the same PRBS7 bits and codes,
and prints ``model_eye_error_pct``, which is 100 times the magnitude of the
model height less the transistor height, over the transistor height. ``model.eye`` measures the model's waveform with
``model.measure.eye``, as the lane measures its own. The lane's neighbours
are bench sources, so their crosstalk is left out unless you pass them as
``neighbours={"bits": [bits_a, bits_b], "delay_s": t}``, with t the time of
their bit 0 after the DQ's bit 0 leaves its unit window.

Fault
-----

``tests/faults/phase_tap_late_runs_size.patch`` draws the run 3 and run 4
phase-tap legs of predrv at the run 1 sizes. The model bench at ss then reads
an edge shift of 52.9 ps after four ones, against 97.3 ps without the fault
and the 60 ps of edge_shift_range. The first figure comes from ``signoff sim
signoff/eisq.toml model --corner ss`` on a patched copy of the project, the
second from the model bench on ``tests/cases/model_ss.json``, both on the
schematic.

Since the stage was drawn the model bench takes about 10 CPU minutes a corner,
and in the whole CI run on commit 3cd2224 its edge_shift_range no longer
failed under the fault. Sign-off now catches this fault with the phase_taps
deck, which takes about 4 minutes. On a patched copy with the extracted
drvout, ``signoff sim signoff/eisq.toml phase_taps`` reads a single-one
advance ratio of 0.417 at ss and 0.419 at ff, against the 0.4 of
single_one_advance (0.292 and 0.316 without the fault), and an edge shift of
71.6 ps at ss and 42.3 ps at ff. These runs were made after each slice of the
deck got its own clock buffers.

``tests/faults/predrv_lift_bit_swap.patch`` is the sign-off fault that moves
a row of the model. It wires the third lift gate of predrv to amplitude code
bit 1 in place of bit 2, so codes 4 to 7 lift the same slices as codes 0 to
3. In the whole CI run on commit 7917f54 sign-off caught it on deemph_range,
with 1.17 dB of de-emphasis at ss against 9.60 dB without the fault and the
6 dB of the limit, on the 16-slice extraction. On a patched copy of commit
f67615f (32-slice extraction) ``signoff sim signoff/eisq.toml model --corner
ss`` had read 1.13 dB, and the model's reach at 13 dB fell to 47.8 mV. The phase-tap fault stays on the phase_taps deck,
where the figures above were read again on commit f67615f with the drawn
stage's present fingers: 0.418 at ss and 0.417 at ff.

Results
-------

The figures below come from the model bench on the committed parameter files
(``--params tests/cases/model_C.json``), which ``python3 -m model.characterise``
made from schematic block runs at each corner. Nothing in the table comes
from an extracted layout. With the extracted drvout, a run of ``signoff sim
signoff/eisq.toml model --corner ss`` outside CI, first reported on commit
3cd2224, gave 9.46 dB of de-emphasis at amplitude code 5, 93.1 ps of fall
advance after four ones at phase code 3 and 124 mV for reach_13db, in 587
CPU s. The reach_13db row of a whole CI run comes from that run's own model
bench, and the Sign-off results page gives it with its run. The eyes are at the receiver pad
through the 150 mm channel (9 dB at 1 GHz), and the 1e-12 eyes include both
neighbours' crosstalk, the noise in the table and 2 ps rms of assumed jitter. The block runs took 103 to
113 CPU s at each corner and the model about 10 CPU s.

===============================================  ==========  ==========  ==========
Figure                                           tt          ss          ff
===============================================  ==========  ==========  ==========
De-emphasis at amplitude code 5                  9.70 dB     9.88 dB     9.76 dB
De-emphasis at amplitude code 4                  6.78 dB     6.93 dB     6.81 dB
Fall advance after four ones, phase code 3       62.9 ps     97.3 ps     43.7 ps
Fall advance after one one, phase code 3         21.1 ps     27.2 ps     15.7 ps
Advance after one one over that after four       34 %        28 %        36 %
Spread of falls after 1 to 4 ones, phase code 0  1.6 ps      1.1 ps      2.3 ps
ZQ codes nearest 48 ohm, pull-up                 27          38          19
ZQ codes nearest 48 ohm, pull-down               27          45          16
dqsdly range, codes 0 to 127                     752 ps      814 ps      672 ps
dqsrx delay to clke                              193 ps      244 ps      153 ps
dqsrx delay to clko                              162 ps      200 ps      134 ps
Slicer offset sigma, 17 slicers                  4.7 mV      5.8 mV      4.4 mV
Slicer input-pair noise                          0.24 mV     0.29 mV     0.22 mV
PRBS7 eye, codes 0 and 0, height                 251 mV      248 mV      248 mV
PRBS7 eye, codes 0 and 0, width                  0.69 UI     0.68 UI     0.69 UI
1e-12 eye, codes 0 and 0, height                 210 mV      202 mV      209 mV
Best amplitude code                              2           2           2
Best phase code                                  2           1           1
1e-12 eye at the best codes, height              303 mV      307 mV      292 mV
1e-12 eye at the best codes, width               0.76 UI     0.76 UI     0.76 UI
1e-12 eye through 13 dB, best codes, height      132 mV      129 mV      126 mV
1e-12 eye through 13 dB, best codes, width       0.56 UI     0.56 UI     0.56 UI
===============================================  ==========  ==========  ==========

The de-emphasis and the edge shift come from the transistor edge run, not
from the channel. The 1e-12 eye through 13 dB (217 mm) is a model estimate
only. Row model_agreement sets the model's eye height against the transistor
lane's at each corner, with the same pattern and codes, and the Sign-off
results page gives it with its run.

Limits of the model
-------------------

The driver is linear between its levels. Edge shapes are taken one UI apart,
so a pattern whose edges interact within a UI is not modelled. The
slicer's sampling instant is taken at the mid crossing of its clock, and its
metastability is not modelled. The noise covers the input pair and tail only.
