DQ driver
=========

The transmit end of the lane is a pseudo-open-drain driver of four unit
drivers, one per quarter-rate stream. Each unit has its own pre-driver
(predrv), which gates the unit's bit into a one-UI window and drives the
segment gates of the shared output stage (drvout). The output stage ends at
the pad block (pad), and the far end is terminated to VDD by term. Every block
is schematic only, with junction areas on every transistor and wire estimates
named ``cw_*``. No block has been drawn or extracted.

Ports
-----

=======  ====================================================================  =====================================
Block    Ports, in order                                                       Devices
=======  ====================================================================  =====================================
predrv   d amp run1 run2 run3 run4 wa wb ac0 ac1 ac2 pc0 pc1                   146 transistor instances, 3 MIM
         gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss
drvout   gp0_0 .. gp0_3 gn0_0 .. gn0_3 (unit 0) .. gp3_3 gn3_3 (unit 3),       416 transistor and 224 poly resistor
         pu0 .. pu5 pub0 .. pub5 pd0 .. pd5 pdb0 .. pdb5 pad vdd vss           instances
pad      pad vdd vss                                                           2 diodes, 1 MIM
term     pad vdd                                                               1 poly resistor (8 fingers)
=======  ====================================================================  =====================================

An instance with ``m`` greater than one (identical slices or gate-driver
copies) is counted once. Code nets are binary with bit 0 as the least
significant bit. The output stage uses pub and pd only, and pu and pdb are
ports so that the code bus is the same for every block that takes it.

Output stage
------------

A unit is eight identical slices in four segments of one, one, two and four
slices, and the slices of a segment share the gate nets gp and gn of that
segment. A segment of n slices is written as one instance of drvout_slice1,
drvout_slice2 or drvout_slice4, whose devices all carry ``m`` and ``mult``
equal to n.

Each slice side has seven parallel legs between its supply and the pad: a base
leg of weight 42, always on, and six code legs of weights 1, 2, 4, 8, 16 and
32. A code leg is a code switch at the supply, a data switch gated by the
segment net and a kit poly resistor to the pad, in that order. The data switch
is split across the legs, so each leg is a scaled copy and the conductance
follows the code exactly (42 + code) and spans (42 + 63) / 42 = 2.5 times. In
Hi-Z the off data switches hide the code switches and their channel
capacitance from the pad, so only the data switch drains and the resistors
load it.

The pull-down keeps its transistors at about 30 % of each leg (data switch
0.18 um per step), so a leg stays nearly linear with a full VDD across it.
This sets the falling edge and the repeated-zero level, which both see more
than VDD/2 across the pull-down. The pull-up only sees up to VDD/2 and keeps
its transistors at about 60 % of each leg, to save output capacitance.

===========  ==================================  ==================================
Leg weight   Pull-up (data, code, resistor)      Pull-down (data, code, resistor)
===========  ==================================  ==================================
base (42)    13.5, none, 2.85 x 1.14             7.5, none, 1.41 x 0.98
1            0.42, 1.26, xhigh 0.35 x 1.50       0.42, 0.42, xhigh 0.35 x 2.89
2            0.76, 2.52, 0.35 x 3.65             0.42, 0.66, 0.35 x 7.78
4            1.52, 5.04, 0.35 x 1.39             0.72, 1.32, 0.35 x 3.39
8            3.04, 10.08, 0.69 x 1.37            1.44, 2.64, 0.35 x 1.31
16           6.08, 20.16, 1.41 x 1.34            2.88, 5.28, 0.69 x 1.29
32           12.16, 40.32, 2.85 x 1.34           5.76, 10.56, 1.41 x 1.27
===========  ==================================  ==================================

Widths and lengths are in um. Resistors are res_high_po unless marked xhigh
(res_xhigh_po). Resistor lengths were set on the kit model at tt for a leg
resistance of 26112 ohm divided by the weight at VDD/2, so that code 26 gives
48 ohm. A gate net carries 37.5 um of PMOS or 19.1 um of NMOS gate per slice.

Pre-driver
----------

The window of a unit is open while wa and wb are both high. Both window edges
are made by the same kind of stage, an inverter whose falling edge is slowed
by a weak NMOS into a 56 fF MIM capacitor. The opening edge is
wa rising into such a stage, and the closing edge is wb falling, inverted and
fed into another one, so the two edges track over the corners. The close stage
is slightly weaker than the open stages, so adjacent windows overlap. A NOR of
the opening and closing signals gives the window of each side, and the
pull-up side opens a little later than the pull-down side to make up for its
shorter gate chain.

Inside the window each segment's gate chain follows the data. Segment 0 pulls
up for a one and down for a zero. Segments 1, 2 and 3 pull up as well when amp
is asserted and their ampcode bit (ac0, ac1, ac2) is set. The pull-up chain is
a NAND and two inverters, the pull-down chain a NAND and three inverters, and
each is copied once per slice of its segment.

The phase taps add drive to the falling edge of the pull-down window stage.
Each run flag has two legs, one for each phcode bit, and each leg is a stack of
three NMOS gated by wa, the run flag and the phcode bit. The bit 1 leg is twice
the bit 0 leg. The legs of later runs are not equal, because a fixed step of
drive gives a shrinking step of time. No tap acts on the closing edge. The
taps are placed flat in predrv, because every leg has its own width and
length.

No helper subcircuit of predrv or drvout takes parameters. Each size in use
has its own fixed helper, and every device value is a number.

====================  ==========================================================
Helper                Contents
====================  ==========================================================
predrv_inv_min        Inverter, NMOS 0.42 um, PMOS 0.84 um
predrv_inv_double     Inverter, NMOS 0.84 um, PMOS 1.68 um
predrv_nand2_min      Two-input NAND, every device 0.42 um
predrv_nor2_double    Two-input NOR, NMOS 0.84 um, PMOS 1.68 um
predrv_slow_up        Window stage with a 1.1 um NMOS, pull-up opening edge
predrv_slow_down      Window stage with a 1.3 um NMOS, pull-down opening edge
predrv_slow_close     Window stage with a 0.95 um NMOS, closing edge
predrv_up1, 2, 4      Pull-up gate chain for a segment of one, two or four slices
predrv_down1, 2, 4    Pull-down gate chain for a segment of one, two or four slices
drvout_slice1, 2, 4   Output slice, with every device at ``m`` of one, two or four
====================  ==========================================================

Pad and termination
-------------------

The pad block has the kit's ESD diodes, one pw2nd_05v5_esd to vss and one
pd2nw_05v5_esd to vdd, each drawn as 40 um2 (two 1 um x 20 um stripes). The
kit model scales the junction area of an ESD diode by 1.54 and puts 1.11 ohm
in series with it. A 7.06 um x 7.06 um MIM capacitor stands for the pad
metal. It is 104 fF on the kit model at tt, and the passives bench gives 200 fF
for the whole block at 1.35 V and tt, so the two diodes account for about
96 fF. The termination is eight
res_high_po fingers of 5.73 um x 5.5 um in parallel, 48 ohm at tt with the
heads included. The poly sits over an n-well tied to vdd, because the block
has no vss port.

Testbenches
-----------

You run the driver benches with ``python benches/driver.py BENCH``, adding
``--corner tt`` (repeatable) to pick corners and ``--codes PU PD`` to skip the
sweep for 48 ohm at a single corner. Every run writes its decks, logs and
waveforms under ``build/driver/BENCH/CORNER``.

=========  ==========================================================================
Bench      What it runs
=========  ==========================================================================
impedance  One unit's pull-up and pull-down at VDD/2 for all 64 codes (one deck,
           ``alter`` per code, the pad pulled back to VDD/2 through 1 ohm). Uses
           ``model.measure.impedance``.
levels     Four pre-drivers, drvout, pad, 1 pF MIM and term, windows from bench
           phases through 100 ohm. Six 36-bit runs: phcode 0 to 3 at ampcode 0,
           and ampcodes 4 and 5. Uses ``model.measure.edge_shift``.
handover   The same slice with all ones, all zeros and lifted zeros (ampcode 4):
           overlap of adjacent windows at the segment 3 gates and the pad
           excursions.
passives   drvout with every unit off and the pad block at 1.35 V, C at 1 GHz,
           and term at VDD/2.
energy     127 bits of PRBS7 at tt from separate driver, pre-driver and
           termination supplies. Uses ``model.measure.energy_per_bit``.
setup      Eight pre-drivers, two drvout with their pads and terms, held idle,
           for ``.tran 1p 2p``. Prints the wall time of the ngspice run, which
           is almost all set-up.
=========  ==========================================================================

Results
-------

Every figure below comes from the schematic, from the bench named in its row,
at the ZQ code that the impedance bench finds nearest 48 ohm at that corner.
Mismatch was not run. The tt column and the passives rows were run with the
ESD pad. The levels and handover figures at ss and ff, and the energy
figures, were run with the earlier pad of plain diodes and without the
``.nodeset``, and have not been run again.

=============================================  ================  ================  ================
Figure                                         tt                ss                ff
=============================================  ================  ================  ================
ZQ code for 48 ohm, pull-up / pull-down        26 / 26           37 / 43           18 / 16
Span of the code in conductance, PU / PD       2.50 / 2.50       2.50 / 2.44       2.52 / 2.52
Largest code step, PU / PD                     2.39 / 2.38 %     2.37 / 2.33 %     2.56 / 2.43 %
One and zero level (levels)                    1.799 / 0.902 V   1.711 / 0.779 V   not run
De-emphasis at ampcode 4 / 5 (levels)          6.47 / 9.19 dB    6.53 / 9.33 dB    not run
Edge shift, phcode 3 after four ones           77.9 ps           97.0 ps           not run
Pad edge 20 to 80 %, fall / rise (levels)      88 / 82 ps        120 / 97 ps       not run
wa edge to the first falling edge (levels)     623 ps            807 ps            not run
Window overlap at VDD/2 (handover)             14 to 21 ps       15 to 57 ps       10 to 16 ps
drvout output capacitance (passives)           977 fF            1076 fF           883 fF
Pad capacitance at 1.35 V (passives)           200 fF            230 fF            172 fF
Termination at VDD/2 (passives)                48.0 ohm          56.7 ohm          40.7 ohm
=============================================  ================  ================  ================

The edge shift grows with the run and the code, but not evenly. In the levels
runs at ss the steps after runs of one to four ones at phcode 3 are 45, 20, 15
and 16 ps, and after four ones phcodes 1, 2 and 3 give 50, 78 and 97 ps. The
de-emphasis is above the 6.0 and 8.5 dB of a linear leg, because the pull-up
is stronger and the pull-down weaker than 48 ohm when the pad sits above
VDD/2. In the handover runs the pad moved toward the threshold by at most 11
mV at tt and ss and 34 mV at ff. The largest excursion was a 98 mV dip in a
run of zeros at ss, away from the threshold.

Energy at tt with PRBS7 (127 bits, energy bench):

==========================  ==============  =====================
Supply                      EQ off          ampcode 4, phcode 2
==========================  ==============  =====================
Driver (vdd of drvout)      0.48 pJ/bit     1.54 pJ/bit
Termination                 8.24 pJ/bit     6.40 pJ/bit
Pre-drivers with the gates  2.44 pJ/bit     2.47 pJ/bit
==========================  ==============  =====================

Driver, termination and pad charging come to 8.7 pJ/bit against their 10
pJ/bit, and the pre-drivers with the output gates to 2.4 pJ/bit against 3 for
the gates and 4 shared with the serialisers.

Limits
------

The overlap at ss reaches 57 ps in a run of zeros (handover), above the 10 to
30 ps aimed for, which makes the 98 mV dip noted above. The largest code step
at ff is 2.56 % on the pull-up (impedance). The drvout capacitance is 1076 fF
at ss, with the high capacitance corner (passives). The first tap step is
about twice the later ones, and the phcode steps shrink. The levels bench ran
at tt and ss only, and the energy at tt only.

The failures met while these blocks were designed are described in
``doc/design_notes.rst``.
