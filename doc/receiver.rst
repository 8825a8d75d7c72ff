Strobe and receiver
===================

The far end of the lane samples DQ with two StrongARM slicers (slicer), one
clocked on each edge of the strobe. The strobe receiver (dqsrx) turns the
1 GHz DQS near-sine into the two slicer clocks clke and clko. The data
threshold comes from a kit-resistor ladder with a 6-bit tap (vref), which
loads nothing but the two slicers' inn. At the transmit end the strobe's launch
phases are picked from the eight bench phases by dqssel and trimmed by four
copies of the fine delay dqsdly. Every block is schematic only, with junction
areas on every transistor and wire estimates named ``cw_*``. No block has been
drawn or extracted.

Ports
-----

=======  ==================================================================  ======================================
Block    Ports, in order                                                     Devices
=======  ==================================================================  ======================================
slicer   inp inn clk q qb vdd vss                                            29 transistors
dqsrx    dqs clke clko vdd vss                                               18 transistors, 4 poly resistors, 1 MIM
vref     code0 .. code5 vref vdd vss                                         284 transistors, 140 poly resistors, 1 MIM
dqssel   ck0 ck45 .. ck315 sel0 sel1 wa0 .. wa3 wb0 .. wb3 vdd vss           172 transistors
dqsdly   in code0 .. code5 out vdd vss                                       60 instances (516 unit transistors)
=======  ==================================================================  ======================================

Codes are binary with code0 as the least significant bit, and the position of
dqssel is sel1 sel0 read as a number from 0 to 3.

Slicer
------

The slicer is a StrongARM latch with an NMOS input pair, because its inputs
sit near VDD (1.2 to 1.5 V). It evaluates while clk is high and resets while
clk is low. The latch outputs drive two identical inverters, and these set a
NOR latch whose outputs are buffered to q and qb. The decision is therefore
held through the reset phase, and you can sample q at any time before the
next rising clock edge. q is high when inp was above inn at the rising edge.

In reset, PMOS switches short the two latch outputs together and the two
input-pair drains together. At ss a plain precharge does not finish in the
500 ps low phase, and the leftover imbalance pushed the next decision about
2.5 mV towards the opposite of the last one.

The input pair is 10/0.3 um, for which the kit's mismatch model gives about
3.3 mV of threshold sigma. The offset run (16 samples at tt with the kit's
mismatch switched on) measured a slicer offset sigma of 6.4 mV, so the latch
devices contribute more than the input pair. The offset is not trimmed,
because VREF training absorbs it. The clocked tail is 24 um wide, so clk is
about 50 fF, which the dqsrx output stage drives directly.

Strobe receiver
---------------

dqsrx compares DQS with its own mean, never with the data VREF, so stepping
the data VREF code during training cannot move the sampling instants. The mean
comes from a 21 kohm poly resistor and a 0.52 pF MIM capacitor (11 ns). A
resistor-loaded NMOS pair amplifies DQS against its mean. Two identical
mirror comparators follow with their inputs swapped, so clke rises at the
rising crossing of DQS and clko at its falling crossing, each through the same
kind of edge. One inverter per clock drives the slicer. The preamplifier loads
are the same resistor kind as the bias resistor, so the output swing tracks
the tail current across corners.

Note that the mean takes about 50 ns to settle after DQS starts to toggle.
While DQS is parked, the two inputs are equal and the clocks are undefined,
so the slicer outputs must be ignored until DQS has toggled for 50 ns. The ``r3``
bench holds the strobe source at its mean before it starts toggling, so
that the filter starts settled.

VREF
----

The ladder is 140 equal res_high_po_5p73 units of about 130 ohm from vss to
vdd, and tap k sits at (70 + k)/140 of VDD. Equal units make every ratio
independent of the resistor heads, so the taps should stay at 0.50 to 0.95
VDD at every corner (the tap run gives 0.500 and 0.950 VDD at tt and at ss,
and ff was not run). About 100 uA flows through the ladder. Two one-hot decoders pick
the tap with two transmission gates in series. The first picks one tap in each
group of eight (code0 to code2), and the second picks the group (code3 to
code5). A 2 pF MIM capacitor at the
output holds the tap against slicer kickback.

Strobe launch select and fine delay
-----------------------------------

dqssel has one 4:1 mux per output, made of four tristate inverters and an
output inverter. Position p gives wa_k = ck(45p + 90k) and
wb_k = ck(45p + 90k + 270). Every leg is built alike, and every phase input
feeds exactly four legs, so the delay is the same from every input to every
output at every position.

dqsdly is a chain of six inverters. The four inner stages each carry a
binary-weighted bank of switched gate capacitors (a unit cell is a 0.42 um
switch and a 0.42/0.15 um gate). Bit k switches 2^k identical cells on every
stage, so the load, and with it the delay, rises with the code. Two loaded
stages rise and two fall, so a rising and a falling input edge see the same
mix. This keeps the window width (wa and wb both high) within 40 ps over the
whole code range at ss.

Four dqsdly copies are enough, one per distinct strobe phase. Because
wb_k = wa_(k+3 mod 4), the delayed wa_j serves as wa of unit j and as wb of
unit j+1 (mod 4), and all four copies share one code. The wb outputs of
dqssel are then unused, and you can leave them with their own wire load.

Testbenches
-----------

``benches/receiver.py`` writes plain ngspice decks and runs each in its own
folder under ``build/receiver/``, at most two at a time. Every bench source
drives its block through a resistor with 60 ps edges, and every output is
loaded by the next stage or an inverter of its size. Each command prints its
figures as ``name = value`` and exits non-zero on a failed limit (1) or a
failed simulation (2).

============================================  ====================================================
Command                                       What it runs
============================================  ====================================================
``python benches/receiver.py slicer``         inputs of +-10 mV and +-1 mV in both orders at tt and ss, common mode 1.2 and 1.5 V
``python benches/receiver.py offset``         16 mismatch samples at tt (seeds 1 to 16), 1 mV staircase
``python benches/receiver.py dqsdly``         all 64 codes at tt, ss and ff, rising and falling edges
``python benches/receiver.py dqssel``         all four positions at tt, ss and ff
``python benches/receiver.py vref``           every tap at tt, then full-scale code steps with both slicers clocked
``python benches/receiver.py r3``             dqsrx and two slicers at VREF codes 0, 16, 32, 48 and 63
============================================  ====================================================

Pass ``--corner`` (repeatable) to change the corners. The r3 run drives the
project's strobe channel from a 1010 source through 48 ohm, with 48 ohm of kit
resistors to VDD and a 1 pF MIM at the far end. Its DQ comes from a PRBS7
source through 48 ohm into the same far-end load without a channel, because
only the slicers' clock loading and kickback matter there.
``tests/test_dqsrx_r3.py`` runs it at tt.

Results
-------

All figures come from schematic simulations, and the command that made each
is given in parentheses.

==================================  ==============  ==============  ==============  ============
Figure                              tt              ss              ff              Target
==================================  ==============  ==============  ==============  ============
resolve, 10 mV, clk to q (slicer)   155 ps          196 ps          not run         200 ps at ss
decisions at +-1 mV (slicer)        all correct     all correct     not run
offset sigma, 16 samples (offset)   6.4 mV          not run         not run         10 mV
dqsrx delay to clock (r3)           182 ps          226 ps          149 ps          250 ps at ss
clke and clko duty (r3)             49.8 to 50.5 %  49.6 to 50.0 %  48.6 to 49.5 %  45 to 55 %
sampling instant movement (r3)      0.3 ps          0.7 ps          0.1 ps          under 12 ps
range, rise and fall (dqsdly)       381, 399 ps     429, 468 ps     332, 340 ps     300 ps at ff
largest step, rise, fall (dqsdly)   9.8, 6.4 ps     9.6, 7.5 ps     9.2, 5.5 ps     12 ps at ss
smallest step (dqsdly)              5.9 ps          6.7 ps          4.6 ps          above 0
delay at code 0 (dqsdly)            362 ps          485 ps          275 ps
delay, input to output (dqssel)     126 ps          176 ps          99 ps
spread over settings (dqssel)       0.2 ps          0.04 ps         0.2 ps          equal
==================================  ==============  ==============  ==============  ============

The vref run at tt gives a first tap of 0.500 VDD, a last tap of 0.950 VDD
and steps of 12.85 to 12.86 mV. With both slicers clocked at 1 GHz the tap
settles within half a step 26 ns after the step from code 0 to 63 and 91 ns
after the step back. The kickback then holds the tap 7 mV (code 0) to 15 mV
(code 63) above its static value. VREF training absorbs that shift like the
slicer offset.

The energy at tt comes from the supply charge of the r3 run at tt. The receiver
(vref and both slicers) draws 0.38 pJ/bit against its 1 pJ/bit budget, and
dqsrx adds 0.17 pJ/bit as its share over eight bits.

Instance multipliers
--------------------

ngspice ignores ``mult=`` on an instance of a kit transistor or
resistor subcircuit, because the kit passes it only to its mismatch terms.
``m=`` multiplies a transistor instance but leaves a poly resistor at one
unit, so parallel resistors must be separate instances (the far-end
termination in the r3 bench is four res_high_po_5p73 of 2.1 um, 47.9 ohm
at tt). dqsdly uses ``m=`` for its binary cells.

The failures met while these blocks were designed are described in
``doc/design_notes.rst``.
