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

The lane uses eight clkbuf cells and four ser2 units, so these blocks hold
1096 transistors in the lane. rstn is active low. The ckw0 edge that wordreg
captures on is also the clock of the logic (clk_ser), so the flow must time
tx_bits against it.

Timing
------

The figures below come from ``benches/txpath.py`` on the schematics, one run
at each corner. Each run sends 19 words (0x96, 0x3C, 0xA5, a PRBS7 stretch of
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

In the same runs, with phi = 270 degrees (wa = ck270 and wb = ck180 for unit
0, both advanced by 90 degrees per unit), the one-UI window finds the stream
and its flags settled at least 380 ps before it opens and held at least 500 ps
after it closes at every corner. The best phase of each corner alone is 270
degrees at tt, 315 at ss and 225 at ff. These margins do not include the
predrv's own difference between its window path and its data path.

Energy
------

The energy is the charge drawn from each block's own supply over the 128-bit
PRBS7 stretch at 2 Gb/s, times VDD, per bit sent. It comes from the same
schematic runs of ``benches/txpath.py`` and includes the charging of the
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

Reset release
-------------

``benches/reset_sweep.py`` runs the schematics of clkbuf, div2, wordreg and
four ser2 units with stand-in loads for eqctl, releasing rstn at 20 times 100
ps apart across one ck0 period (3.0 to 4.9 ns). For each release it checks
that the first edges of ckw1 to ckw3 follow the first edge of ckw0 by one, two
and three UI, that every later ckw0 edge is followed in the same way and has a
2 ns high time, and that every word read off the streams in serial order
equals the word sent 4 ns before. Eight words of the sequence 0x96, 0x69,
0x3C, 0xC3, 0xA5, 0x5A are checked in every run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Failures
     - Last release that starts ckw0 at 7 ns
     - Wall time, CPU time
   * - tt
     - 0 of 20
     - 4.1 ns
     - 399 s, 12.5 min
   * - ss
     - 0 of 20
     - 4.2 ns
     - 381 s, 12.4 min
   * - ff
     - 0 of 20
     - 4.1 ns
     - 367 s, 11.9 min

Later releases start ckw0 at 9 ns, so both alignments of the word clock are
covered at every corner. The tt figures are from ``tests/test_reset_sweep.py``
and the ss and ff figures from ``benches/reset_sweep.py``, with two runs at a
time on a shared machine.

Running the benches
-------------------

You run the block bench with ``python benches/txpath.py``, adding
``--corner ss`` or ``--corner ff`` (the option can be repeated). It prints the
timing lines above, ``window_phase_deg``, ``window_margin_ps``, the energies
and ``txpath_CORNER_failures``, and it exits non-zero on any failure or a run
that cannot finish. Its runs go to ``build/txpath/block_CORNER``.

You run the reset sweep with ``make reset-sweep`` or
``python benches/reset_sweep.py [--corner ss]``. It prints one line per
release, then ``reset_sweep_runs = 20`` and ``reset_sweep_failures = N``, and
it exits non-zero if any run fails or cannot run. It runs two ngspice
processes at a time in ``build/txpath/reset_sweep_CORNER``.
``tests/test_reset_sweep.py`` runs it and is marked slow.

The failures met while these blocks were designed are described in
``doc/design_notes.rst``.
