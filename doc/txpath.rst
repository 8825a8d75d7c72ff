Transmit clock and serial path
==============================

The transmit path turns the logic's 8-bit word at 250 MHz into four
quarter-rate streams (q0 to q3) and the equaliser flags that go with them. It
runs on four phases that have passed through the DQ launch delay: eight clkbuf
cells, a dqssel at position 0, four dqsdly at fine code 64 and one clkbuf per
phase. div2 divides the delayed ck0 by two into ckw0 and resamples it on the
next three delayed phases into ckw1, ckw2 and ckw3. The four 250 MHz word
clocks therefore always leave in order, one UI apart. wordreg captures the word
on ckw0, and four ser2 units each send bit k and then bit k+4, held for 4 UI
apiece. eqctl samples the streams and raises the repeated-zero and run-of-ones
flags for the bit on each stream. The unit windows take the same delayed
phases, so data and windows move together over process, supply and
temperature. Every block is schematic only, with junction areas and the wire
estimates named ``cw_*`` in each file.

Clocks
------

clkbuf is two inverters. In front of dqssel it drives four mux legs. As the
buffer stage after dqsdly it drives a predrv wa input (about 30 fF with the
phase taps), a wb input, one div2 input and 15 fF of wire, 40 to 55 fF in all.
The strobe's buffer stage drives the same loads, with a div2 held in reset in
place of the running divider.

In div2 the reset is asserted asynchronously, but its release is retimed by
two flops on ck180, so the divider flop always leaves reset about 1 ns away
from a ck0 edge. The divider toggles on ck0. Three resampling flops copy its
output on ck90, ck180 and ck270 in turn, and each word clock is driven by a
phase splitter (an inverter matched by an always-on pass gate) that gives ckw
and ckwb within 20 ps of each other on the schematic. All five flops are the
same cell, so the word clocks keep the spacing of the bench phases. A spare
flop on ck0 loads the last resampler output like the others.

Word capture and serialisers
----------------------------

wordreg captures the word on the rising edge of ckw0. Each ser2 unit then
captures its two bits on the falling edge of its own word clock, which comes
2.0 to 3.5 ns after the ckw0 edge that loaded wordreg and at least 0.5 ns
before the next one. Every unit therefore takes the same word, with neither a
hold race at ckw0 nor a one-word skew between unit 0 and the others. The
latency from the wordreg edge to the first bit on q0 is 4 ns.

A unit shows bit k while its ckw is high and bit k+4 while it is low. Bit k+4
is held through the low half by a latch that is open while ckw is high. The
output stage follows the split-load serialiser of *A Design of Quarter-Rate
Transmitter Using Single-Ended Signaling for Memory Interfaces*, section
4.1.1, in which the PMOS and NMOS of the last stage are driven
separately. Here the PMOS gate comes from an AND-OR gate and the NMOS gate from
an OR-AND gate of the same inputs. When ckw and ckwb overlap, the OR-AND half
keeps the NMOS off, and when they leave a gap the AND-OR half keeps the PMOS
off. A brief dip in either half only releases one device while the stream's
load holds the level, so the mux needs no consensus term and has no stack of
more than two devices.

Equaliser flags
---------------

Each eqctl unit samples four streams on both edges of its own ckw with
double-edge flops (two latches and a pass-gate mux). At that edge q(k-1),
q(k-2) and q(k-3) hold bits n-1 to n-3 and qk still holds bit n-4. The own
stream changes on the same edge, so it passes two extra inverters before its
sampler to keep the hold margin above the ser2 delay. The amp flag is
NOR(qk, bit n-1), and the run flags are ANDs of the samples, each two gates
after them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Block
     - Ports, in order
     - Transistors
   * - clkbuf
     - in, out, vdd, vss
     - 4
   * - div2
     - ck0, ck90, ck180, ck270, rstn, ckw0 to ckw3, ckwb0 to ckwb3, vdd, vss
     - 212
   * - wordreg
     - d0 to d7, ckw0, q0 to q7, vdd, vss
     - 132
   * - ser2
     - d0, d1, ckw, ckwb, q, vdd, vss
     - 60
   * - eqctl
     - q0 to q3, ckw0 to ckw3, ckwb0 to ckwb3, amp0 to amp3, run0_1 to run0_4,
       run1_1 to run1_4, run2_1 to run2_4, run3_1 to run3_4, vdd, vss
     - 480

The DQ side of the lane uses twelve clkbuf cells (eight in front of dqssel
and four after dqsdly) and four ser2 units, so these blocks hold 1112
transistors in the lane. rstn is active low. The ckw0 edge that wordreg
captures on is also the clock of the logic (clk_ser), so the flow must time
tx_bits against it.

Timing
------

The figures below come from ``explore/txpath.py`` on the schematics, one run
at each corner. This block bench feeds the bench phases straight into its
clkbuf cells, without the launch delay, so the times hold for the blocks
alone. Each run sends 19 words (0x96, 0x3C, 0xA5, a PRBS7 stretch of
128 bits and fill words) and checks 148 flag sets against their definition,
and no run had a failure. Times are the VDD/2 crossings after the rising edge
of the bench phase ck(90k) at the clkbuf input, over all four units.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Signal
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - clkbuf output, rising
     - 124
     - 153
     - 102
   * - ckw k, both edges
     - 533 to 548
     - 699 to 716
     - 417 to 429
   * - qk, both edges
     - 643 to 696
     - 837 to 916
     - 509 to 544
   * - amp flags
     - 663 to 813
     - 870 to 1096
     - 522 to 647
   * - run flags
     - 686 to 834
     - 910 to 1119
     - 530 to 652

A stream is therefore stable from its latest transition to 2 ns after its
earliest. The flags settle up to 140 ps after the stream at tt and up to
200 ps at ss, a little later than the 100 ps the interface aims at, because
each flag is two gates behind its sampler. An amp flag can also pulse for 50
to 80 ps inside that span when the stream and its sampled predecessor change
in opposite directions.

In the lane, unit k opens its window on the delayed phase dk(k+2) and closes
it on dk(k+1), 180 degrees after the divider phase of its unit. The phase was
chosen from the delays above and the predrv window path (265 ps at ff and
500 ps at ss): it leaves the stream and its flags about one UI on each side of
the window at every corner, where 270 degrees left 120 ps of hold at ff once
the predrv path was counted.

Launch delay and windows
------------------------

Two sign-off decks check the launch path on the schematics. The launch deck
(``benches/launch.sp``) builds the DQ launch delay, loaded by a running div2
and four predrv window inputs, and the strobe chain, loaded by a div2 held in
reset and four predrv, from the same bench phases. It drives dqsrx with a
1 GHz sine of 0.2 V about VDD - 0.45 V through 48 ohm, close to the far-end
strobe of the lane. One 17 ns run holds the strobe fine code at 127, then 77
from 9 ns and 0 from 13 ns, and times the rising edges of dk2 and sk2 (the
phases that open unit 0 on each side) and of dk3 and sk3 from 7, 11 and 15 ns.
Going down turns load switches off only, so the loads still on have been on
since the start, as in a run at that code alone. The sampling instant is the strobe's lag behind
the DQ edge plus the receiver's delay from the sine's mean crossing to clke,
in UI from the start of the DQ bit, so 0.5 UI is the centre of the eye at the
transmitter. The deck prints ``sample_even_ui_cN``, ``sample_odd_ui_cN`` and
``lag_ps_cN`` for each code N, and ``launch_delay_ps`` and
``rx_delay_even_ps``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Launch deck figure
     - ff
     - tt
     - ss
   * - DQ launch delay, bench ck180 to dk2 (ps)
     - 1034
     - 1306
     - 1669
   * - strobe lag at fine code 0, 77, 127 (ps)
     - -334, 68, 329
     - -384, 77, 368
     - -428, 82, 380
   * - strobe receiver delay (ps)
     - 143
     - 176
     - 218
   * - sampling instant at fine code 77 (UI)
     - 0.423
     - 0.506
     - 0.600
   * - sampling instant at fine code 0 (UI)
     - -0.382
     - -0.416
     - -0.420
   * - sampling instant at fine code 127 (UI)
     - 0.944
     - 1.087
     - 1.196

At the codes near the replica's, the strobe and DQ launch delays track
within 14 ps from ff to ss although the delay itself moves by 635 ps, so the
sampling instant moves 0.177 UI, mostly the receiver's 75 ps. At fine code 0
the fine delay and the receiver move in opposite directions and the instant
moves 0.038 UI. At fine code 127 both move the same way and it moves
0.252 UI, just over the 0.25 UI that the plan allows. With the DQ launch
delay at fine code 72 in place of 64, a copy of the deck run once outside
sign-off at tt, ss and ff moved the instant 0.056, 0.159 and 0.234 UI from ff
to ss at fine codes 0, 77 and 127, within 0.25 UI at all three. Code 72 was
not adopted. The lane, the rows and the other decks now use code 108 on
phases one position early, with a lighter dqsdly step, as described below.

At typical process the deck was also run at 1.71 V and 105 C and at 1.89 V
and 0 C (``signoff sim ... --at vdd=1.71 --at temp=105``). The other two
combinations of supply and temperature were not run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Sampling instant at tt process (UI)
     - 1.89 V, 0 C
     - 1.71 V, 105 C
     - movement
   * - fine code 0
     - -0.401
     - -0.411
     - 0.010
   * - fine code 77
     - 0.477
     - 0.556
     - 0.078
   * - fine code 127
     - 1.040
     - 1.142
     - 0.102

Over supply and temperature the instant moves within the 0.1 UI that the plan
allows except at fine code 127, where it moves 0.102 UI for the same reason
as across process. The launch delay is 1207 and 1427 ps and the receiver delay
165 and 198 ps at the two ends.

The figures above were taken with an earlier dqsdly. With the final dqsdly
(eight loaded stages, see the receiver document) the launch deck was run again
with ``signoff sim signoff/eisq.toml launch`` at tt, ss and ff and at the four
combinations of 1.71 and 1.89 V with 0 and 105 C at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Sampling instant (UI), final dqsdly
     - ff
     - tt
     - ss
     - tt over supply and temperature
   * - fine code 0
     - -0.371
     - -0.406
     - -0.427
     - -0.435 to -0.384
   * - fine code 77
     - 0.417
     - 0.504
     - 0.612
     - 0.475 to 0.560
   * - fine code 127
     - 0.940
     - 1.101
     - 1.289
     - 1.040 to 1.202

The instant moves 0.056 and 0.195 UI from ff to ss at fine codes 0 and 77,
and 0.051 and 0.085 UI over supply and temperature, within the plan's 0.25 and
0.1 UI. At fine code 127 it moves 0.349 and 0.163 UI, because the longer fine
delay grows more from ff to ss. The trained fine codes of the lane runs lie
between 32 and 88. The launch delay is 1106, 1392 and 1783 ps at ff, tt and
ss. The rows ``launch_sample_high`` and ``launch_sample_high_supply_temp`` were
missed, and ``launch_sample_fixed_supply_temp`` was missed at 1.71 V and 105 C
because its band is centred on the earlier tt figure (0.506 UI). Three attempts
with a different DQ launch delay (replica code 72, and codes 108 and 107 with
the phases one step earlier) are in the Launch path group of the design notes.
``signoff/attempts`` holds four launch records, these three (launch_1 to 3)
and the lighter step that was adopted (launch_4, below), and no row names them
as out of reach since the launch rows are met.
At 1.71 V and 105 C the strobe's fine range spanned 1.616 UI between fine
codes 0 and 127, while the two supply and temperature bands leave at most
1.603 UI, so no change on the DQ side alone could meet them.

The launch deck now runs dqsdly with its stage drivers 1.25 % wider, which
makes every fine step about 1.2 % lighter, and builds the DQ launch delay with
the replica at fine code 108 on phases one position early (each DQ clock
buffer takes the bench phase 45 degrees before its own). It met all seven
launch rows first on the working tree on top of commit 2d2f3d6 (``signoff sim
signoff/eisq.toml launch`` with the rows' own corners, schematic). The
sampling instants below are those of the whole ``.ci/run`` on a clean clone of
commit 30cfb78 (the run of the Sign-off results page), which gave the same
figures.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Sampling instant (UI), replica at 108
     - ff
     - tt
     - ss
     - tt over supply and temperature
   * - fine code 0
     - -0.318
     - -0.414
     - -0.508
     - -0.465 to -0.369
   * - fine code 77
     - 0.461
     - 0.484
     - 0.517
     - 0.474 to 0.500
   * - fine code 127
     - 0.978
     - 1.074
     - 1.187
     - 1.040 to 1.135
   * - DQ launch delay from the ck135 edge (ps)
     - 1326
     - 1642
     - 2068
     -
   * - strobe receiver delay (ps)
     - 141
     - 174
     - 217
     -

The supply and temperature rows hold with less than 1 ps to spare at 1.71 V
(fine code 0 at 0 C, -0.465 against -0.466 UI, and fine code 127 at 105 C,
1.135 against 1.137 UI). The lane and the window deck build the same DQ
launch delay. With it the window deck gives a least setup of 1.252, 1.001
and 1.394 UI and a least hold of 1.252, 1.296 and 1.208 UI at tt, ss and ff
(design notes, Launch path).

The window deck (``benches/window.sp``, read by ``benches/window_post.py``)
runs the DQ launch delay, div2, wordreg, four ser2, eqctl, four predrv and
drvout into the pad and a termination, with word bits that repeat with
different periods so that every stream carries runs of one to four ones and
zeros. For every window of every unit after 16 ns it takes the opening and
closing edges of openup and opendown inside predrv and the changes of the
unit's stream, its dbar and down3 nets and its amp and run flags. Setup is the
time from the last change to the opening, and hold the time from the closing
to the next change. Each unit has 34 to 36 windows.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Window deck figure
     - ff
     - tt
     - ss
   * - least setup (UI)
     - 1.394
     - 1.252
     - 1.001
   * - least hold (UI)
     - 1.208
     - 1.252
     - 1.296

The figures come from the window deck with the extracted drvout and the DQ
launch delay at fine code 108, in the whole ``.ci/run`` on commit 30cfb78.
In the run that sized the select gates, with the launch delay of that time
(``signoff sim signoff/eisq.toml window``, design notes, Launch path), the
last net to change before a window opens was down3 at every corner, and it
followed dbar by 165 ps at ss. The select gates that make
it (xup3, xdown3) pass the data every bit, so they are sized like a data path
(DQ driver, Pre-driver). The deck runs at ampcode 0. With every ampcode bit
set, amp passes through the lift gates to down3, and a copy of the ss run gave
0.818 UI of setup.

Energy
------

The energy is the charge drawn from each block's own supply over the 128-bit
PRBS7 stretch at 2 Gb/s, times VDD, per bit sent. It comes from the same
schematic runs of ``explore/txpath.py`` and includes the charging of the
estimated predrv input loads.

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - Blocks
     - tt (pJ/bit)
     - ss (pJ/bit)
     - ff (pJ/bit)
   * - clkbuf, four of them
     - 0.17
     - 0.16
     - 0.19
   * - div2
     - 0.29
     - 0.27
     - 0.33
   * - wordreg, four ser2 and eqctl
     - 0.23
     - 0.22
     - 0.26

With eight clkbuf cells the clock share is about 0.64 pJ/bit at tt, within
the 3 pJ/bit clock budget. The serialiser share leaves 3.8 pJ/bit of the
4 pJ/bit budget for the four predrv units.

Crossed corners
---------------

The block bench and the launch deck were each run once outside sign-off at
the four crossed corners of the kit header (``explore/txpath.py --corner C``
and ``--deck launch --corner C``). The block bench found no failure in words,
word clocks or flags at any of them.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
   * - block bench failures
     - 0
     - 0
     - 0
     - 0
   * - ckw k after ck(90k), block bench (ps)
     - 701 to 720
     - 507 to 514
     - 709 to 716
     - 425 to 429
   * - DQ launch delay (ps)
     - 1666
     - 1217
     - 1669
     - 1034
   * - strobe receiver delay (ps)
     - 200
     - 178
     - 200
     - 160
   * - sampling instant at fine code 0, 77, 127 (UI)
     - -0.474, 0.572, 1.200
     - -0.390, 0.507, 1.076
     - -0.457, 0.563, 1.159
     - -0.348, 0.456, 0.977

At every crossed corner the sampling instant lies inside the bands of the
launch rows. Over all seven corners it spans 0.126 UI at fine code 0, 0.177 UI
at 77 and 0.256 UI at 127. At fine code 0, ss_cold reaches below ss (-0.474 UI),
because its strobe receiver is 18 ps faster than at ss while the strobe's lag
at that code is as long (-437 ps), and ff_high_passives reaches above ff
(-0.348 UI) because its receiver is 17 ps slower than at ff. The launch delay has no passives, so the passive corners
move only the strobe receiver, whose mean filter and loads are kit resistors
and MIM capacitors.

Reset release
-------------

The reset sweep (``benches/reset_sweep.sp``, read by
``benches/reset_sweep_post.py``) is a sign-off deck. It runs the schematics
of four clkbuf cells, div2, wordreg and four ser2 units on the bench phases,
with stand-in loads for the predrv inputs and eqctl, in one ngspice process.
A ``.control`` loop releases rstn at 20 times 100 ps apart across one ck0
period (3.0 to 4.9 ns) and writes the word clocks and streams of each run.
The words alternate between 0x96 and 0x3C every 4 ns, so bits 1, 3, 5 and 7
toggle while the others hold, and a swap of bits k and k+4 or a one-word skew
between units shows. For each release the post script checks that the first
edges of ckw1 to ckw3 follow the first edge of ckw0 by one, two and three UI,
that every later ckw0 edge is followed in the same way and has a 2 ns high
time, and that every word read off the streams in serial order equals the
word sent 4 ns before. It prints ``reset_sweep_runs`` and
``reset_sweep_failures``, and a run whose waveform is missing or unreadable
counts as a failure.

The sweep ran under ``signoff sim`` on the schematics at each corner. Every
release passed, with four words checked in each run.

=======  ========  ===========
Corner   Failures  Wall time
=======  ========  ===========
tt       0 of 20   438 s
ss       0 of 20   403 s
ff       0 of 20   357 s
=======  ========  ===========

One process now sets up the blocks once and runs the 20 releases in a loop,
so the sweep takes about 7 minutes of one core, where 20 separate runs took
about 12 CPU minutes. It is no longer part of pytest.

Running the benches
-------------------

You run the block bench with ``python explore/txpath.py``, adding
``--corner ss`` or ``--corner ff`` (the option can be repeated). It prints the
timing lines above, ``window_phase_deg``, ``window_margin_ps``, the energies
and ``txpath_CORNER_failures``, and it exits non-zero on any failure or a run
that cannot finish. Its runs go to ``build/txpath/block_CORNER``.

You run the sign-off decks of this path with ``make bench NAME=launch
CORNER=tt`` (likewise ``window`` and ``reset_sweep``), which runs ``signoff sim
signoff/eisq.toml launch --corner tt`` with the project's Python first on PATH,
or with ``make reset-sweep CORNER=ss`` for the sweep. Outside sign-off,
``python explore/txpath.py --deck launch --corner ss_cold`` runs a deck and
its post script at any corner of the kit header, including the crossed
corners, in ``build/txpath/DECK_CORNER``.

The failures met while these blocks were designed are described in
``doc/design_notes.rst``.
