Design notes
============

Each note below describes a circuit or model that did not work at first, its
cause and its fix. When a block misbehaves after a change, you can check here
whether the same fault was met before. Every figure comes from a schematic or
model run named in the note or at the head of its group. Only the notes on the
drvout layout, and the notes that say so, use an extracted layout.

Transmit path
-------------

The figures in this group come from schematic runs of the block bench
``explore/txpath.py`` (``benches/txpath.py`` before commit 267d89f), except
where a note names another deck.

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

The figures in this group come from schematic runs of ``explore/driver.py``
(``benches/driver.py`` before commit 267d89f), and each note names its bench.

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

The ZQ code's largest step was 2.56 % on the pull-up at ff and the
pull-down span 2.435 times at ss (impedance bench), against 2.5 % and 2.5
times. With a base leg of weight 42 the step is 2.38 % and the span exactly
2.5 on paper, so any drift between the legs breaks one of them. The pull-down
base transistor held a seventh of its leg against about 30 % in the code legs,
so the code legs fell 4 % behind the base at ss, and the minimum-width data
switches of the small legs drifted 4 to 7 % against the wide legs. The base
leg is now of weight 41, the pull-down base transistor takes 30 % of its leg,
the small legs have wider data switches and the weight 1 legs are 0.985 of a
step. The zq_impedance deck gives at most 2.45 % and at least 2.53 times at
tt, ss and ff.

The first phase_taps run at tt settled with both pads at -0.84 V for the whole
transient, so no falling edge crossed its threshold, in spite of the
``.nodeset`` of the pad at VDD. The only res_xhigh_po left in drvout was the
weight 1 pull-down leg. It now uses res_high_po, and the run settles at the
terminated level. This costs 20 fF of drvout capacitance at tt (996 fF,
passives bench).

In the phase_taps deck at ss, taps ordered wa, run flag and code bit spread the
falling edges at phcode 0 by 46 ps over runs of one to four ones. Reordered to
wa, code bit and run flag at the old sizes, the spread fell to 3.7 ps, but a
single one still moved its edge 69 % as far as four ones (48 against 69 ps).
About 12 ps of that moved every edge at phcode 3 with no run flag set, because
the code-gated stack nodes sit at ground and share their charge with slowdown
at every wa edge. The rest came from a run 1 tap as strong as the others. The
wa and code devices are now of minimum size, the run 1 taps are long and weak
and the run 4 taps wide. The ratio is 0.30 to 0.34 and the shift 60 to 112 ps
over tt, ss and ff.

Run devices 4 um long, tried to weaken every tap, made the phcode 3 edges
irregular (21, 23, 47 and 27 ps of advance after runs of one to four at ss),
and 8 um ones made some edges late. No run device is now longer than 2.4 um.

A deck that called ``run`` from a ``.control`` block in batch mode ran its
transient twice and printed every ``.meas`` a second time as failed. The decks
now have no ``.control`` block and choose KLU with ``.options``, which halved
their time.

The handover deck at ss gave -2.0 to 42.9 ps of overlap with the pull-down
opening stage at 1.3 um and the pull-up one at 1.1 um, which balanced the extra
inverter of the pull-down chain at tt only. Three attempts followed, each run at
tt, ss and ff:

* Opening stages both at 1.2 um and a faster pull-down chain gave 11.7 to 28.1
  ps at ss, but -3.6 ps at tt and -2.9 ps at ff on zeros.
* A copy of the tap load on the pull-up opening stage aligned the two sides at
  ss (11.9 to 16.3 ps) and left -4.0 ps at tt and -2.8 ps at ff.
* A weaker output NMOS in the pull-down chain gave 9.4 to 12.7 ps at tt, 14.2 to
  35.7 ps at ss and 7.0 to 15.9 ps at ff, which is the committed state.

The pull-down gate lets go through an NMOS and the pull-up gate through a PMOS,
and their ratio moves with temperature, so the overlap on zeros moves about
25 ps between ff and ss against the overlap on ones. A close stage of 0.88 um
raised every overlap by 15 to 27 ps, and a close stage equal to the open stages
made every overlap negative (-53 to -10 ps), so neither was kept. The overlap
still misses 10 to 30 ps at every corner.

The design review found a gap of -22.6 to +3.2 ps at ss, 1.71 V and 0 C, a
point that no sign-off row ran. Two rows now run the handover deck at 1.71 and
1.89 V and at 0 and 105 C, at ss and at ff. On the committed predrv the
overlap runs from -15.2 ps (falling pad edges, ss, 1.71 V, 0 C) to 43.9 ps
(zeros, ss, 1.89 V, 105 C), with the extracted drvout. The opening edge of a
side is the slow ramp going straight into the NOR, which switches only when
its stack of two PMOS turns on, while the closing ramp is cut near VDD/2 by an
inverter. The two ramps are therefore cut at different levels, and the P and
N edges of the two paths do not pair, so the NOR's P rise and N fall and the
output stages move the overlap with supply, temperature and process.

A fourth attempt paired the two paths stage by stage. The close stage was
made equal to the open stages (1.2 um), all three slow nodes were cut by the
same inverter, and a second inverter ahead of each NOR and two buffers behind
it gave the opening path N, P, N, P, N, P edges where the closing path has
P, N, P, N, P, N. The pull-down output stage was made strong (14 and 6 um), so
that the extra P stage of its chain stays short. The overlap was 15.6 to 29.5
ps at tt, ss and ff and within 10 to 30 ps at every supply and temperature
point except falling edges at ss, 1.71 V, 0 C (8.6 ps). But the sense inverter
cuts the pull-down ramp near VDD/2, before the phase taps have acted as long as
they did at the NOR's low threshold. The edge shift fell to 79.1 ps at ss
against 80 ps, and the single-one advance rose to 0.43 to 0.44 against 0.4
(0.30 to 0.32 on the committed predrv). Sense inverters with a lower threshold
brought the shift back to 87 ps but left the ratio at 0.41 to 0.42 at ff. The
attempt was not kept, and its record lists every figure. A topology that pairs
the edges must also keep the pull-down ramp cut at a low level, for example
with the same slow NOR-like receiver on all three slow nodes.

The three notes below come from ``signoff sim`` of the decks they name on the
working tree on top of commit d07dcb7, with the extracted drvout, and from
copies of those run folders run in ngspice. The cut level was not what limited
the phase taps. While a code bit is set, the inner nodes of every tap stack
rise to about 0.8 V from slowdown at each wa edge, whether or not the run flag
is set, and the long run 1 devices add their channels to that charge once
their flag is set. On attempt 4's predrv (rebuilt from its record, since it
was not kept) the phcode 3 edges still came 25 ps early at ss with every run
flag held low (phase_taps deck), and the run 1 taps added 9 ps, of which
halving the bit 1 tap's current removed 0.7 ps. The run 1 taps now take their
weakness from a wa device 2.4 um long, whose channel slowdown charges at every
edge at either code, and keep a run device of minimum size. The run 3 and run
4 stacks were widened so that each run adds a step about as large as the one
before. With these legs and attempt 4's window the single-one advance is 0.19
to 0.20 and the edge shift 85.6 ps at ss, but the overlap fell to 2.1 ps at
ss, 1.71 V, 0 C (attempt 5).

Pairing the stages by count does not pair their delays. Runs of the handover
deck that saved one unit's window nodes split the overlap into three terms.
The clock buffer's falling output lags its rising one by 6 ps at ss, 1.71 V, 0
C and by 16 ps at ff, 1.71 V, 105 C, and every window closes on a falling
clock and opens on a rising one. The opening stages take the slow wa edge of
the clock buffer and the close stage the sharp edge of the wb inverter, so the
opening stages start later at 0 C, where the NMOS threshold is higher, and
their difference moved by 12 ps between 0 and 105 C. The pull-up chain opens
through N, P, N edges and closes through P, N, P, so its share of the overlap
fell by 25 ps from ss at 0 C to ff at 105 C. In attempt 6 the window stages and the
gate chains are sized together against the three terms, from the measured
effect of 18 widths on every overlap at the nine points (attempt 6). The
overlap is 15.0 to 26.3 ps at tt, ss, ff and the eight supply and temperature
points, and the window deck gives at least 1.10 UI of setup and 1.17 UI of
hold. A lane at ss, 1.71 V, 0 C carried 262 bits without error, and no
handover in a run of zeros lifted its transmitter pad by more than 15 mV.

Attempt 6 is kept as a change to predrv in its record
(``signoff/attempts/handover_6_balanced_window_chains.patch``) and is not yet
in ``spice/predrv.spice``. Adopting it moves the lanes, the launch rows, the
model files of the logic bench and the seed cases, and the whole run that
checks them all did not fit in the time that was left after the attempt.

The slow stages' 2 um reset PMOS brings a slow node back only to about 92 % of
VDD before the next window at ss, 1.71 V, 0 C. A 1.26 um PMOS, tried because
it fights the NMOS less on a slow input edge, left the nodes at 69 % of VDD,
and with a 0.84 um one they fell behind at ss and the overlap went to -177 ps
at 1.71 V and 0 C (handover deck). The reset PMOS stays at 2 um in attempt 6.

At the crossed corners (copies of the three decks in ``build/crossed/``) the
ZQ step reached 2.53 % at ss_cold, 2.64 % at ss_low_passives and 2.90 % at
ff_high_passives. The weight 1 and 2 legs keep about 50 to 73 % of their resistance
in poly against about 36 to 44 % in the base and weight 4 legs (estimated from
the sizing tables), so they drift apart
when the devices and the resistors sit at opposite corners. At ss_cold the
adjacent windows left a gap of 7 to 14 ps at the segment gates. Neither has
been mended.

The phase_taps deck at ss gave a falling-edge spread of 6.1 ps at phcode 0
with the extracted drvout (3.2 ps with the schematic one), against 5 ps. The
edges came 1131.0, 1132.9, 1134.1 and 1137.1 ps after the start of their bits
for runs of one to four ones. A copy of that run which saved the waveforms
showed the pull-down opening edge (opendown) 3.2 ps later over the same runs,
although every tap of that slice was held off by its code bit. Both slices of
the deck took wa and wb from the same four clkbuf cells. In the phcode 3 slice
a set run flag grounds the source of a tap's wa device, whose channel then
adds to the load on wa, so a longer run slowed the shared wa edge, and the
phcode 0 slice saw it. In the lane a clkbuf drives the window inputs of one
predrv only. The deck now gives each slice its own four clkbuf cells. With
predrv unchanged, opendown then moves by 0.1 ps, and the spread is 1.61, 3.09
and 1.25 ps at tt, ss and ff (``signoff sim signoff/eisq.toml phase_taps``,
extracted drvout). What is left comes from the pad, which after a single one
peaks at 1.721 V before its falling edge, against 1.734 V after longer runs
(ss). No predrv size was changed for this row. The separate buffers make every
edge about 50 ps earlier at ss, and the edge shift after four ones falls from
120.4 to 108.2 ps there.

drvout layout
-------------

The figures in this group come from ``signoff run signoff/drvout.toml`` or
``signoff sim signoff/drvout.toml cap`` on the extracted stage, unless a note
names the schematic.

LVS first found twice as many devices in the layout as in the schematic. The
schematic wrote a segment of two or four slices as one slice with ``m`` on
every device, which joins the inner nodes of those slices, while the layout
draws every slice with its own nodes. Every slice is now its own instance in
the schematic too.

The output capacitance misses 1.0 pF at every corner, and no floorplan of
these legs can meet it. Three designs were measured with the cap bench (gates
idle, pad at VDD/2, 48 ohm codes):

* The schematic with wire estimates (``cw_*``) gave 0.96 pF at tt and 1.05 pF
  at ss before anything was drawn.
* The first floorplan put all resistors in columns that shared their pad heads
  in pairs, and joined every drain to its resistor over a met3 channel of one
  track per leg. It gave 2.88 pF at tt and 2.97 pF at ss. Taking the
  capacitors of the 448 leg nets out of the tt netlist lowered the figure by
  about 1.5 pF, and the pad net's own capacitors added 0.28 pF.
* The present floorplan stands the short resistors right beside their drains
  and lays the long ones in lanes along the pad line, with no channel. With
  the first finger sizes it gave 2.33 pF at tt, 2.43 pF at ss and 2.23 pF at
  ff. The extracted capacitors on the leg nets then added up to 1.04 pF, and
  those on the pad net to 0.48 pF. The finger sizes of the ZQ note below
  bring it to 2.30, 2.40 and 2.20 pF.

With every extracted capacitor taken out of that netlist, the devices
and resistor bodies alone give 0.99 pF at tt and 1.09 pF at ss. The kit's
poly resistor needs a 2 um contact head at each end, and the 896 heads of the
stage add poly, li and met1 area on the pad and on every leg net. Reaching
1.0 pF would need narrower data switches and resistors, which moves the ZQ
step and the linearity that set those sizes, so the row stays open.

The first lane runs on the extraction were killed by the kernel for want of
memory, at 6.5 GB a lane against 4.4 GB on the schematic. Magic writes one
transistor for every gate finger, 1728 in the stage against 832 legs, and
every instance of the kit's transistor carries its own copy of the binned
model, about 0.8 MB. ``layout/merge_fingers.py`` now merges the fingers of
each leg into one device with their summed width and junctions and the finger
count as nf, and the lane's configuration names that netlist (signoff holds it
to the schematic and to Magic's capacitance).

The largest ZQ step on the extracted stage was 2.86 % at ff on the pull-up,
from code 31 to 32, against 2.5 % (zq_impedance deck, 2.41 % at tt and
2.40 % at ss, 2.44 % at ff on the schematic). The drawn legs used fewer and
wider fingers than the schematic's nf, and the kit bins its PMOS model by
finger width. The base leg and the switches of weights 8 to 32 had fingers of
3.0 to 4.1 um, in the 3 to 5 um bin, while the small legs sat in the 1 to 3 um
bin, so the weight-32 leg grew stronger than the legs it replaces at ff. A copy
of the extracted netlist with the schematic's nf written on those transistors,
and nothing else changed, gave 2.44 % at ff, which confirmed the cause.

Three layouts were drawn, and each was rebuilt with ``make extracted`` and
found clean by ``signoff run signoff/drvout.toml --only drc,lvs``. The steps
come from ``signoff sim`` of the zq_impedance deck on each extraction. The output
capacitance comes from the cap deck at tt run in ngspice on the finger-merged
extraction, which gives the same 2.327 pF as ``make cap`` for the earlier
layout.

================================================  ============================  =========  =========
Layout                                            Largest step, tt / ss / ff    Cap at tt  Area
================================================  ============================  =========  =========
Earlier layout, 4 um PMOS fingers                 2.41 / 2.40 / 2.86 %          2.327 pF   50652 um2
Every leg at the schematic's nf and finger width  2.42 / 2.45 / 2.44 %          2.359 pF   70116 um2
Every PMOS finger just under 3 um                 2.45 % at ff, others not run  2.373 pF   57262 um2
Base and data fingers under 3 um, own drain bars  2.43 / 2.41 / 2.45 %          2.298 pF   56067 um2
================================================  ============================  =========  =========

* The schematic's fingers fixed the step but widened the slice from 32.5 to
  50.3 um, and the longer pad line added 82 fF to the pad net. Magic then
  wrote 3232 fingers, and ``make cap`` was killed (exit -9) at 8.2 GB. It was
  not kept.
* The fewest fingers under 3 um gave odd finger counts to the base and data
  switches, which put an end region of each on the resistor side. It was not
  kept.
* The code switches carry about 15 % of a leg, so they keep their 3.36 to 4.03 um
  fingers, and only the base and data switches go under 3 um at even finger
  counts (2.2, 2.03 and 1.52 um). This alone gave 2.338 pF. The drain bar of
  every net on the resistor side used to lie at the edge of the widest leg in
  the row, so a narrow switch ran its drain straps up to 2.5 um further. Each
  such bar now lies just past its own diffusion, which alone brought the
  earlier layout from 2.327 to 2.303 pF. Both changes together are adopted,
  and the schematic's nf and junction areas follow the drawn fingers.

On the adopted layout ``make cap`` gives 2.298 pF at tt, the same as the
merged run, and the calib bench at ff (``signoff sim signoff/eisq.toml calib
--corner ff``) trains codes 19 and 16 for 47.47 and 47.62 ohm. The earlier
layout gave 46.65 ohm (-2.81 %) at the same pull-up code, because its wide
fingers sat in another model bin than the replica's in zqcal, which are all
under 2 um. On the adopted layout the eight mismatch samples reach at most -2.81 % on the pull-up and -3.09 % on the
pull-down, inside the 3.5 % bound.

Once ``signoff/drvout.toml`` named the merged netlist as drvout's own
extraction, the CI run on commit 40e9589 stopped after 50 s. On a clean clone
``make extracted`` ran ``signoff extract``, which refused to start because the
merged netlist it names did not exist yet, and the merged netlist is made from
the extraction that the command writes. The path now comes from a variable of
the configuration, and ``make extracted`` sets it empty
(``signoff extract signoff/drvout.toml drvout -D legs=``). On a clean clone the
two steps took 13 s.

Segments 2 and 3 of each unit share their gate and code nets, so each is now
drawn as one slice, ``drvout_slice2`` and ``drvout_slice4``, in place of two
and four copies of ``drvout_slice1``. The stage holds 16 slices and 224 legs
instead of 32 and 448. Each transistor has two or four times the fingers of
its slice1 leg at the same finger width, so it stays in the same model bin.
The kit's resistor widths do not double (0.35, 0.69, 1.41, 2.85 and 5.73 um),
and on the fixed-width models that the extraction names the head resistance
falls by only 1.5 to 1.9 times a step. Each resistor is therefore one or two
width steps wider, with its length set on those models for 1/2 or 1/4 of the
slice1 leg at tt and VDD/2. The base and weight 32 pull-up legs of
``drvout_slice4`` would need 11.4 um and take two 5.73 um resistors each.

Note that at the kit's ss and ff corners a transistor of several fingers does
not match as many one-finger devices. At ss a two-finger 0.42 um NMOS is 3.4 %
stronger than two one-finger ones, and at ff 2.4 % weaker, while the wider
resistors drift the other way. Leg by leg (ngspice on the kit models, leg at
VDD/2) the new slices stay within 1.1 % (``drvout_slice2``) and 1.6 %
(``drvout_slice4``) of two or four slice1 legs at ss and ff, and the ZQ step
and span barely move.

The figures below come from the working tree on top of commit 72ba47d, after
``make extracted``: the cap deck (``signoff sim signoff/drvout.toml cap``),
the zq_impedance deck and the calib bench (``signoff sim signoff/eisq.toml``),
each at tt, ss and ff, and ``signoff run signoff/drvout.toml --only
drc,lvs``. The capacitance with every extracted capacitor taken out comes from
the cap deck run in ngspice on the finger-merged extraction with its
capacitors deleted. The 32-slice column is the stage of commit 72ba47d, rerun the same
way, except its capacitance (``make cap`` on commit fc30046), its calib
figures (the whole CI run on commit 309ba2c) and its mismatch samples (the
finger note above).

===========================================  ==========================  ==========================
Extracted stage                              32 slices                   16 slices
===========================================  ==========================  ==========================
Output capacitance, tt / ss / ff             2.298 / 2.40 / 2.20 pF      1.938 / 2.032 / 1.844 pF
Same, every extracted capacitor taken out    0.957 / 1.059 pF (tt / ss)  0.923 / 1.018 pF (tt / ss)
Largest ZQ step, tt / ss / ff                2.43 / 2.41 / 2.45 %        2.43 / 2.41 / 2.45 %
ZQ span, tt / ss / ff                        2.529 / 2.527 / 2.529       2.529 / 2.525 / 2.533
Trained codes PU/PD, tt / ss / ff            26/26, 36/43, 19/16         26/26, 36/43, 19/16
ZQ error PU / PD, tt                         +1.04 / +0.46 %             +1.02 / +0.48 %
ZQ error PU / PD, ss                         +1.33 / +1.17 %             +1.34 / +1.32 %
ZQ error PU / PD, ff                         -1.10 / -0.79 %             -1.17 / -0.98 %
Worst of 8 mismatch samples, PU / PD         -2.81 / -3.09 %             -2.93 / -3.36 % (ff)
Transistors, resistors, capacitors           832, 448, 5768              416, 232, 3112
DRC and LVS, area                            clean, 56067 um2            clean, 50293 um2
===========================================  ==========================  ==========================

The slices are 36.37, 57.01 and 98.29 um wide. Every slice keeps the same
heights, so that rings, pad line and tracks abut, and the 1.41 um lanes of
``drvout_slice4`` make every row 49.145 um high instead of 43.845 um. The
capacitance falls by 0.36 pF, but the row still misses 1.0 pF at every corner.
The worst pull-down mismatch sample at ff is 0.14 % inside the 3.5 % bound.

Strobe and receiver
-------------------

The figures in this group come from schematic runs of ``explore/receiver.py``
(``benches/receiver.py`` before commit 267d89f) on the earlier circuits.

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

The notes below come from schematic runs of the block decks in ``benches/``
(``benches/rundeck.py`` outside signoff, the same decks under ``signoff sim``).

The first 7-bit dqsdly added a bank of 64 cells on code6 to each of its four
loaded stages and drove the gates straight from the code inputs. With the
bench's 1 kohm code sources, the step from code 63 to 64 was 16.5 ps at ss
against 6.3 ps on average (dqsdly deck). The 256 gates of code6 gave that line
about 230 ps of RC, so it bounced with every stage edge while the small banks
held still. With 10 ohm sources the step fell to 6.7 ps, which confirmed the
cause. Each code bit now has its own two-inverter buffer, scaled with its bank
so that every gate line has about the same RC, and the largest step at ss is
8.0 ps.

The same four-stage chain then moved falling edges further than rising ones:
823 against 803 ps at ss, 797 against 744 ps at tt and 686 against 662 ps at ff.
A 4 um output NMOS (in place of 2 um) brought ss and ff within 7 ps but left
33 ps at tt. At ss the difference also bent by 57 ps over the top codes, where
the delay passed 1.3 ns and a stage had not settled when the next edge came
1 ns later. A chain with complementary cells (an NMOS and a PMOS cell on each
of two stages) was not monotonic (steps down to -19 ps at ss) and was dropped.
Eight loaded stages at twice the drive keep every stage's edge short, so the
difference is now nearly linear in the code. With even stages 10 % stronger
than odd ones and the 4 um output NMOS, the ranges differ by 5.4, 19.5 and
14.5 ps at tt, ss and ff, against 10 ps. The cost is about 100 ps more delay at
code 0 and twice the switched capacitance.

The remaining difference comes from the load cell. The NMOS switch passes a
falling stage node fully but a rising one only to about VDD - Vt, and the NMOS
gate capacitor behind it holds little charge below Vt, so the two edges move
different charge before they cross VDD/2. The balance follows temperature, and
at ss the fall range is the longer one while at ff the rise range is. A fourth
attempt replaced every switch by a transmission gate (0.42/0.15 um NMOS and
PMOS, with code-bar from a third inverter per bit) into an NMOS gate
capacitor to vss and a PMOS gate capacitor to vdd of 0.42/0.15 um each, so
that both edges swing the load fully and see about the same charge. Each cell
then loads its stage about 2.6 times as much, so the stage drivers were made
2.6 times as wide. The rise range still exceeded the fall range by about 2 % at
every corner, which a 1.5 um output NMOS (in place of 4 um) removed. The
ranges then differ by 3.5, 3.7 and 2.4 ps at tt, ss and ff, and every dqsdly
row is met (copies of the sign-off dqsdly runs with the new cell in their
netlists, run in ngspice, working tree on top of commit 2d2f3d6, schematic).

The transmission gate is not adopted, because the fine range now grows by
57 % from ff to ss (638 to 1003 ps) against 30 % with the NMOS switch. The
switch's threshold drop had hidden part of each load at ss, and that hid some
of the process spread of the stage drivers. In copies of the ff and ss launch
runs of the fourth launch attempt with the new cell, the sampling instant is
-0.295, 0.460 and 0.979 UI at ff but -0.766, 0.425 and 1.246 UI at ss (fine
codes 0, 77 and 127), outside the bands of launch_sample_low and
launch_sample_high. An estimate from dqsdly alone, which matched both runs to
within 0.003 UI, finds no replica code, phase or step scale that keeps every
launch row with this spread (the best misses by about 43 ps). The cell also
costs 2.6 times the switched capacitance, and its rise and fall delays differ
by 43 ps at code 0 at tt. dqsdly keeps the NMOS switch, and the row stays
open.

With the 0.52 pF mean filter, dqsrx needed 50.3 ns at ss after a strobe parked
at VDD started toggling before both clocks stayed within 12 ps of their settled
instants (dqsrx_park deck). A 0.3 pF filter brings this to 29.7 ns at ss. The
1 GHz ripple on the mean, about 5 mV, moves both crossings the same way and
leaves the duty alone.

A full-scale VREF step from code 63 to 0 settled in 123 ns at ss with 2 pF at
the output (vref_settle deck), because the tap and group switches have little
overdrive near 0.5 VDD. Halving the capacitor and doubling both switch widths
brought it to 65 ns. The slicers' kickback, sampled at their clock edges, now
lifts the tap by 9 mV at code 0 and 20 mV at code 63 at ss (6 and 12 mV before).

Channel
-------

The figures in this group come from ``tests/test_channel.py``, which runs the
SPICE netlist against the model, except where a note names another run.

The first ladder used 60 sections of 2.5 mm, each with its own skin cells and
dielectric branches. Its pulse peaked 1.1 % low against the analytic model,
and the crosstalk test took 28 CPU s. The accuracy is set by the LC section
length and the cost by the loss cells, so the ladder now has 120 sections with
the loss lumped every four. With the skin onset added, the DQS pulse peaked
0.48 % low and the same test took 13.7 CPU s.

The first coupling of 30 mm with K = 0.06 and a mutual C of 0.03 C gave only
0.8 % far-end crosstalk, because the edges reach the coupled stretch already
slowed by the line loss. The coupling was raised to 50 mm, K = 0.12 and 0.06 C,
which gave 2.7 % before the skin onset was added, 2.02 % after it, and
2.67 % once half the loss was moved to the dielectric (PRBS7 on both
neighbours, now from the FFT of the coupled lines).

ngspice warned of an incomplete set of K couplings in every coupled section,
because only DQ was coupled to each neighbour. The two neighbours are now
coupled to each other by K = 0.04, with no mutual C because DQ lies between
them.

An AC deck whose only measures used ``vdb()`` failed with "no data saved",
because ngspice did not save the vectors behind those measures. The deck now
saves ``v(srx)`` and ``v(drx)`` explicitly.

With almost all of the 9 dB in the skin term, the model's Zc was 63 - j12 ohm
at 100 MHz and the delay 1.35 ns, so each 48 ohm end reflected about 17 %
inside the PRBS7 band. The skin term carries an internal reactance equal to
its resistance, which at low frequency outweighs the external inductance.
In a sweep of the model, loss tangents of 0.1, 0.15 and 0.2, with Rs refitted
to keep 9.0 dB at 1 GHz, gave a worst reflection from 50 MHz to 2 GHz of 12.8,
8.1 and 4.0 %. The model now uses 0.2 (5.5 dB of dielectric loss at 1 GHz).
The first and second post cursors of the pulse moved from 78.3 and 30.9 mV to 83.3 and 31.0 mV. The
delay at 50 MHz only fell from 1.48 to 1.41 ns, because the dielectric's own
dispersion adds delay at low frequency as the skin term did.

The old pulse check compared only the peak. Compared at cursors -1 to +40,
the ladder with the dielectric lumped every four sections was 1.4 mV off the
FFT pulse on its rising edge. The dielectric branches now carry 60 % of C at
1 GHz, so they act as a coarse LC ladder of 5 mm sections. Hung at every
second node they bring the error to 0.67 mV. A one-off deck with one
``channel_dqs`` and two ``channel_dq`` for 25 ns at a 5 ps step then took
20.4 CPU s, against 10.8 s with the previous netlist.

The first coupled-line model in Python added the mutual capacitance to each
line's own capacitance, although the netlist takes it out of the plain C. Its
DQ pulse stood 6.5 mV above the SPICE pulse at cursor -1 while the DQS pulse
agreed, and the mutual term now enters the admittance matrix off the diagonal
only.

The laminate channel's first ladder used the specified channel's 1.25 mm
sections. Over the laminate's 6.1 ns of delay its pulse stood 2.65 mV off the
FFT pulse at cursor -1 at the pulse deck's 5 ps step, and still 1.70 mV at a
1 ps step, so most of the error was the ladder's own dispersion. Sections of
0.625 mm gave 1.67 mV at 5 ps and 0.72 mV at 2 ps, because the trapezoidal
integration adds a phase error that also grows with the delay. The laminate
ladder now has 0.625 mm sections with its loss lumped every 10 mm (every 5 mm
moved the error by under 0.03 mV), and its pulse deck steps at 2 ps.

The laminate pulse deck first saved every node and held 4.5 GB. It now saves
only the far ends and uses KLU, and the specified deck does the same with the
same errors to 0.001 mV. Its three circuits (the strobe line, the driven DQ
and the two driven neighbours) run as three ngspice runs side by side, with
the same errors as one deck (0.722, 0.669 and 0.206 mV), so that the test
costs about a third of the wall time.

A chain of lossless T lines of 5 and 10 mm with the loss cells between them,
tried so that the delay would carry no dispersion, had not finished a 62 ns
PRBS7 run of the laminate's channel_dqs after 12 CPU minutes, which the ladder
runs in 14 CPU s.

In one-off decks of channel_dqs alone driven by 100 PRBS7 bits with 30 ps
edges, the netlist stood at most 2.4 mV (specified) and 6.3 mV (laminate)
off the FFT waveform at the bit centres with the lane's 20 ps step limit, and
1.2 and 4.4 mV with a 10 ps limit, so the lane through the laminate carries a
few mV of channel error of its own.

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
15 MHz, where the skin depth equals the copper thickness, and is a fixed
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

Through the laminate channel the far-end strobe sits at half the
termination's level for the 6 ns in which the line charges from rest, and the
strobe receiver's mean fell to 1.06 V at 10 ns against its settled 1.41 V. In
one-off runs of the strobe path alone at tt, the sampling clocks moved by
20 ps from 24 ns on and by 6 ps from 32 ns on, against under 1 ps from 14 ns
on through the specified channel. The lane bench therefore starts its compare
and eye four flights later on a longer channel (42 bits through the laminate,
from 39.5 ns), sends as many more bits, and runs until the last one arrives.
The lane then gave 2.6 and 1.8 ps of drift on clke and clko.

ZQ calibration
--------------

The figures in this group come from schematic runs of the calib bench
(``benches/calib.py``), which runs ``rtl/zq_loop.sv`` under Icarus inside
ngspice through d_cosim.

The first d_cosim runs left every output of the loop at 0, even the codes
that leave reset at 32, and ngspice printed no error. Its log only warned
that the co-simulator had 0 inputs and 0 outputs. The Icarus image had no
timescale, so the shim found no ports on it. The bench now compiles a one-line
timescale file ahead of the RTL.

The first whole calib run took 3 minutes against its 1 CPU minute, with
about 99,000 time points in 4.6 us. The transient's print step of 50 ps also
capped ngspice's largest step at 50 ps. A print step of 1 ns and a maximum
step of 2 ns brought the whole bench to 44 to 50 CPU seconds at tt, ss and ff,
with the same codes.

At the crossed corner ss_cold the ZQ run failed with 19 errors "time reversal
in Icarus Shim VPI". ngspice had stepped back after a rejected step by less
than a nanosecond, and the shim reports any step back longer than its time
unit, which was 1 ps. The image is now compiled at 1 ns precision (the word
clock period is 8 ns), and ss_cold then ran clean with codes 40 and 33 and
48.56 and 49.17 ohm.

The calib sweep over 30 mismatch samples (``make calib-mc`` on commit
84d31ee) missed the plan's 3.5 % in 4 pull-up and 3 pull-down samples, worst
at -4.78 % and -4.52 %. Every replica finger was 0.8 to 2.0 um wide, while the
stage's weight 8 to 32 code switches are 3.36 to 4.03 um (PMOS) and 2.64 um
(NMOS), so the two sat in different model bins. The replica legs are now drawn
on the stage's fingers. Each transistor has the finger width and length of its
drvout_slice1 device and 1.6 times its finger count, rounded to whole fingers,
and each leg holds five-resistor strings of every unit resistor of that leg at
its own width. The rounding moved single legs by up to 12 % at tt, so the
lengths in each leg are scaled together on the kit model at tt until the leg
carries a fifth of the extracted unit leg's current at VDD/2. Against unit 0
of the extracted drvout at the trip codes, with both held at VDD/2, the
replica's error fell from -0.4 to -1.4 % to within 0.4 % at tt, ss and ff (a
DC deck outside the project, not kept).

These figures come from schematic zqcal with the extracted drvout, on the
working tree on top of commit 267d89f. ``signoff sim signoff/eisq.toml calib
--corner tt,ss,ff -j 2`` met every calib row, with codes 26/25, 36/43 and
18/15, an accuracy of +1.02/+2.01, +1.34/+1.32 and +0.51/+1.00 % at tt, ss and
ff, and -1.36 to +2.81 % over the eight mismatch samples of each corner.
``make calib-mc SWEEP_JOBS=2`` still missed 3.5 % in 10 pull-up samples (worst
+4.38 %, tt sample 28) and 2 pull-down samples (worst +3.60 %, tt sample 22),
all of them at tt and ss.

The finger widths were not the main cause. With each sample's own mismatch
draw, the DC crossing of zq against the reference varies by a sigma of 0.36
code at tt, while the mean of the loop's two trips departs from that crossing
by up to three codes (sigma 1.43 code). In tt sample 28 both searches trip at
24 against a crossing at 26.88, because the spare slicer decides as if zq were
about 19 mV higher than the reference in both swap states. In copies of that
run, 500 fF on inp and inn or swap and select switches ten times wider moved
the trips to 26/27 and 25/27, and 20 pF on the reference changed nothing. The
spare slicer's kickback through its input switches therefore leaves an offset
that the swap does not reverse. Now that the replica matches the stage, the
loop's choice of the highest code that is still too weak also shifts the
errors by about half a step towards a weak leg. The calib bench was also run
on every one of the 90 samples with 500 fF on inp and inn in a copy of the
sample's netlist, with the same header and draws (the unchanged copy gave
tt sample 28's sign-off figures exactly). Every sample then held 3.5 %, at
-1.52 to +2.70 % on the pull-up and -2.14 to +3.46 % on the pull-down. Those
runs were not sign-off runs.

zqcal now carries a matched pair of MIM capacitors of 15.6 by 15.6 um (about
0.5 pF) from inp and inn to vss, beside the wire estimates. At ss the inputs
follow a code change with a time constant of about 15 ns, so the first strobe
of a trial sees about 7 % of the step and the second 2 %, and a strobe moves
the input difference by at most 0.4 mV, settled again before the next strobe
(the ss loop deck with inp and inn saved, outside sign-off). On the working
tree on top of commit 18d95cf, ``signoff sim signoff/eisq.toml calib --corner
tt,ss,ff -j 2`` met every calib row with codes 26/25, 36/43 and 19/15 and an
accuracy of +1.02/+2.01, +1.34/+1.32 and -1.17/+1.00 % at tt, ss and ff, and
-1.52 to +2.64 % over the eight mismatch samples of each corner. Only the ff
pull-up moved, by one code. ``make calib-mc SWEEP_JOBS=2`` (working tree on
top of commit d479ce1) then held 3.5 % in all 90 samples, at -0.74 to
+1.15 %, -0.12 to +2.70 % and -1.52 to +0.64 % on the pull-up and -1.82 to
+2.65 %, -0.15 to +2.83 % and -2.14 to +3.46 % on the pull-down at tt, ss and
ff, the same figures as the copies above. The straight and swapped trips now
part by at most two codes. The pull-down at ff sample 21 keeps only 0.04 %,
because the loop still keeps the highest code that is too weak.

The logic bench ran on model files from schematic block runs on the netlists
of commit 64fdc42. Model files made from the 16-slice extraction (``python3
-m model.characterise`` at tt, ss and ff on the working tree on top of commit
b6ffbf4) passed every case of ``make logic`` but zq_spare_offset. At 0 mV the
loop ended at codes 26 and 25, and at -30 and +30 mV at 27 and 27, two
pull-down steps apart against the case's one. The pull-down trip follows the
pull-up code, so one pull-up step moved the pull-down code by two. The files
of commit 209b370, made from the present netlists, gave the same failure.

The cause was the rounding. The loop kept the rounded-up mean of its two trip
codes. Each trip code is the highest code still too weak, so its crossing
lies half a code above it on average, and the mean of the two crossings is
(straight + swapped + 1) / 2. For an odd sum of trip codes the rounded-up mean
was that whole code, but for an even sum, which is every search without
offset, it always took the lower of two equally near codes. The loop now keeps
the code nearest the mean of the crossings, and a tie (an even sum) rounds
down and up in turn, from down after reset. zq_spare_offset then gives 27/27,
26/26 and 27/27 at -30, 0 and +30 mV (``benches/logic.py --test
zq_spare_offset`` with the loop of commit bfcd949, on the files of commit
209b370, both in the working tree and in a clean copy of that commit).
Rounding the plain mean of the trip codes to its nearer code instead, with
ties on odd sums taken in turn, also passed the case (27/26, 26/25, 27/26)
but left the pull-down 1.3 codes weak of its target in the loop's own bench
at +30 mV (code 24 against 25.3), because such a tie rounded down lies up to
one and a half codes below the crossing. In that bench's near-rail case
(pull-up 4.1 and pull-down 58.7 with 10 mV of offset) a pull-up tie rounded
up to 5 lifts one pull-down crossing to within a few tenths of a code of 63,
and in one run, where earlier cases had left the next tie rounding up, it
tripped at 63 and the loop ended in fail. The first tie after reset therefore
rounds down, and the bench runs its corner targets from reset.

At ss, 1.71 V and 0 C the calib bench's last pull-up trial at code 39 voted
11110000 in both searches, and 4 of the 24 trials split their votes (``signoff
sim signoff/eisq.toml calib --corner ss --at temp=0 --at vdd=1.71`` on the
working tree on top of commit 209b370, with the bench's count of split trials
added). The spare slicer's inputs follow a one-code step with a time constant
of 70 ns there, against 15 ns at ss and 105 C, because the select and swap
switches have little drive at mid-rail and the inputs carry 0.5 pF. Four words
(32 ns) left 63 % of the previous code's step at the first vote. With 48 quiet
words (5.5 time constants, a loop between commits 209b370 and bfcd949 that was
not kept) every trial agreed at tt and ss, but at ff the pull-up trials at
code 19 voted 00111111 and the pull-down trials at code 16 11000000, in both
swap states. After the quiet wait the first strobe saw the inputs 1.5 mV on
one side of the crossing, and its kickback left them 0.2 mV on the other side,
where the next strobes found them. The slicer is now strobed every two words
through the whole calibration, the strobes during a wait are not counted, and
every vote sees the same kickback. The change from pull-up to pull-down makes
inp jump by about 145 mV, and after 48 words the first pull-down trial's votes
still drifted by 1.2 mV, so that trial waits 96 words. Every trial's votes
then agreed at tt, ss and ff and at the eight supply and temperature points
(``signoff sim signoff/eisq.toml calib --corner tt,ss,ff -j 3`` with the loop
of commit bfcd949). Lower-resistance input switches were not tried, because a
change to zqcal would also change the netlists that the logic bench's model
files name. A calibration now takes 13.1 us instead of 4.2 us, and the calib
bench 105 to 120 CPU s a corner instead of 28 to 33, most of it in the strobes
during the waits.

``make calib-mc SWEEP_JOBS=3`` with this loop (working tree on top of commit
a99aa34) held 3.5 % in all 120 samples of tt, ss, ff and ss, 1.71 V and 0 C,
at -1.52 to +2.97 % on the pull-up and -2.15 to +2.85 % on the pull-down,
the least margin 0.54 % on the pull-up at ss, 1.71 V and 0 C. Ten samples
still split one or two trials. In the six run again with inp and inn saved,
five had the input within 0.2 mV of the spare slicer's own trip point, where
each decision's kickback moves the next input across it, and one (ss, 1.71 V,
0 C, sample 8) drifted 0.7 mV across it after an 8-code step, because large
steps settle more slowly than the 70 ns of a one-code step.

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

The first whole sign-off run with the launch delay lost the tt and ff lanes
to the kernel's out-of-memory killer. A lane run now holds about 4.4 GB, the
launch deck about 2.5 GB (it keeps every node of its three transients) and the
window deck about 2 GB, and signoff started them all at once on 8 cores.
``make check`` now runs sign-off with five jobs at a time, which keeps the
three lanes and two other runs under 20 GB.

The window deck at ss still gave 0.495 UI of least setup once the window
stages had been made equal for the handover (Driver), and down3 was still the
last net to change, 413 ps after dbar, while the stream, dbar and every flag
were settled at least 547 ps before the opening. The select gates are now
sized for the chains they drive. xup3 is a NAND of four times the minimum and
xdown3 an inverter of twice, xup2 is a NAND of twice, and xdata, which drives
the wider NAND inputs, is an inverter of twice. xlift3 is a NAND of twice as
well, because amp changes every bit and passes through it to down3 when ac2 is
set. down3 now follows dbar by 165 ps at ss, and the least setup is 1.258,
1.006 and 1.402 UI at tt, ss and ff, with a least hold of 1.249, 1.305 and
1.197 UI (``signoff sim signoff/eisq.toml window``, extracted drvout). The
wider inputs load the stream, which now changes about 5 ps later against the
window opening at ss, and the amp flag from eqctl, about 13 ps later. The deck
runs at ampcode 0, so a copy of the ss run was made with every ampcode bit
set, and there down3 follows amp by about 217 ps and the least setup is 0.818
UI. The phase_taps and handover figures moved by less than 0.1 ps at tt, ss
and ff.

With the final dqsdly, the launch deck moved the sampling instant at fine code
127 by 0.349 UI from ff (0.940) to ss (1.289), and by 0.163 UI over supply and
temperature at tt (1.040 at 1.89 V, 0 C and 1.202 at 1.71 V, 105 C). At fine
code 77 it reached 0.560 UI at 1.71 V, 105 C, above the band of 0.456 to 0.556
UI. The launch paths still track at the replica's code (at code 64,
interpolated from codes 0, 77 and 127, the strobe and DQ edges lie within 1 ps
of each other at tt, ss and ff). The instant therefore moves with the strobe
receiver (141, 174 and 217 ps at ff, tt and ss) and with the fine delay's
distance from code 64. The mean fine step is 5.16, 5.93 and 6.76 ps at ff, tt
and ss, so the 63 codes above the replica add 100 ps at ss against ff, in the
same direction as the receiver's 76 ps. The corner figures come from ``signoff
sim signoff/eisq.toml launch`` at each corner on the schematic. The supply and
temperature figures are those of the open list, from the same bench's tt rows.

Three changes to the DQ replica were tried. Each was run in a copy of the
launch deck that differs only in the replica's code pins and in the clock
phases it takes. The copies ran in ngspice with the netlists, corner headers
and start-up file of the sign-off runs above (schematic). Raising the
replica's code by k delays every DQ edge by k fine steps, which moves the
instant earlier by the same amount at every strobe code, and by more at ss
than at ff. In attempts 2 and 3 the replica's clock buffers also take the
phase one position earlier (ck315 on the ck0 input, 0.5 UI). At tt, 43 or 44
codes (255 or 261 ps) cancel that phase, so the tt instants stay near the band
centres (-0.416, 0.506 and 1.087 UI).

===============================  ======  ======  ======  =============  ==============
Sampling instant (UI)            ff      tt      ss      1.89 V, 0 C    1.71 V, 105 C
===============================  ======  ======  ======  =============  ==============
code 64 (sign-off), fine 0       -0.371  -0.406  -0.427
code 64 (sign-off), fine 77      0.417   0.504   0.612   0.475          0.560
code 64 (sign-off), fine 127     0.940   1.101   1.289   1.040          1.202
1: code 72, fine 77              0.334   0.408   0.503   0.384          0.458
1: code 72, fine 127             0.856   1.005   1.180   0.949          1.100
2: code 108, phase -1, fine 0    -0.336  -0.430  -0.526  -0.384         -0.478
2: code 108, phase -1, fine 77   0.456   0.480   0.513   0.478          0.495
2: code 108, phase -1, fine 127  0.981   1.077   1.190   1.043          1.138
3: code 107, phase -1, fine 0    -0.321  -0.418  -0.513  -0.372         -0.465
3: code 107, phase -1, fine 77   0.468   0.492   0.526   0.489          0.508
3: code 107, phase -1, fine 127  0.990   1.089   1.204   1.054          1.151
4: as 2, lighter step, fine 0    -0.318  -0.414  -0.508  -0.369         -0.461
4: as 2, lighter step, fine 77   0.461   0.484   0.517   0.482          0.500
4: as 2, lighter step, fine 127  0.978   1.074   1.187   1.040          1.135
===============================  ======  ======  ======  =============  ==============

Attempt 1 (code 72) keeps the phases, so every instant moves 0.08 to 0.11 UI
earlier. At fine code 127 the instant then moves 0.324 UI from ff to ss (0.856
to 1.180) and 0.151 UI over supply and temperature, and at ff it leaves the
bands of launch_sample_high and launch_sample_fixed (0.334 UI at fine code
77). At 1.89 V, 0 C the instant at fine code 77 is 0.384 UI, below the band of
launch_sample_fixed_supply_temp.

Attempt 2 meets launch_sample_high (0.981 to 1.190 UI) and, at the two points
that were run, launch_sample_fixed_supply_temp (0.478 to 0.495 UI). At 1.71 V,
105 C, however, the instant at fine code 0 falls to -0.478 UI, below the band
of launch_sample_low_supply_temp (-0.466 UI), and the instant at fine code 127
is 1.138 UI, just above its band (1.137 UI). Attempt 3, one code lower, meets
launch_sample_high (0.990 to 1.204 UI) and launch_sample_fixed_supply_temp
(all four supply and temperature points, 0.482 to 0.508 UI), but reaches 1.151
UI at fine code 127 at 1.71 V, 105 C, and -0.468 UI at fine code 0 at 1.71 V,
0 C. At the two points that the table leaves out it gives -0.468, 0.482 and
1.102 UI at 1.71 V, 0 C and -0.402, 0.507 and 1.114 UI at 1.89 V, 105 C (fine
codes 0, 77 and 127). In attempts 2 and 3 the movements are within the plan's
budgets at the three codes (at most 0.214 UI from ff to ss and 0.097 UI over
supply and temperature), but they leave the fixed bands at 1.71 V.

No attempt is adopted, and neither the window deck nor the lane was run with
one. A change on the DQ side cannot hold both supply and temperature rows at
fine codes 0 and 127. It moves the instants at every strobe code by the same
amount at one supply and temperature, while at 1.71 V, 105 C the instant at
code 127 lies 1.616 UI (808 ps, the strobe's fine range there) after the one
at code 0 in both attempts that were run there. The two bands leave at most
1.603 UI between them. Meeting both rows takes a fine range at least 6.5 ps
shorter at that point, or a fine step that moves less with supply and
temperature (5.65 ps at 1.89 V, 0 C against 6.43 ps at 1.71 V, 105 C between
codes 77 and 127), which is a change to dqsdly itself.

Attempt 4 makes that change. Every dqsdly stage driver is 1.25 % wider, so
each fine step is about 1.2 % lighter, and the replica is that of attempt 2
(code 108, phases one position early). Because the replica is a dqsdly as
well, the lighter step does not simply trim the top of the range. Against
attempt 2 it moves the instant at 1.71 V, 105 C by +0.017 UI at fine code 0 and
by -0.003 UI at fine code 127, so codes 0 and 127 now lie 1.596 UI apart there,
inside the 1.603 UI that the bands leave. The replica code then sets where
that shortened range sits between the bands. An estimate from dqsdly alone
(a scratch deck at seven conditions, run outside signoff, which matched the
launch runs to within 0.002 UI) put codes 107 and 109 about 6 ps outside a
band, so code 108 was run. All seven launch rows are met (``signoff sim
signoff/eisq.toml launch`` with the rows' own corners, working tree on top of
commit 2d2f3d6, schematic), two of them with less than 1 ps to spare: -0.465
UI at fine code 0 at 1.71 V, 0 C against -0.466 UI, and 1.135 UI at fine code
127 at 1.71 V, 105 C against 1.137 UI. At 1.71 V, 0 C and 1.89 V, 105 C the
instants are -0.465, 0.474 and 1.086 UI and -0.397, 0.500 and 1.099 UI (fine
codes 0, 77 and 127). The launch deck, the window deck, the lane
(``benches/lane.py``) and the model's launch delay (``model/stimulus.py``)
now carry this replica (commit 1bd9bb1). With it the window deck gives a least
setup of 1.252, 1.001 and 1.394 UI and a least hold of 1.252, 1.296 and
1.208 UI at tt, ss and ff (``signoff sim signoff/eisq.toml window --corner
tt,ss,ff`` on commit 1bd9bb1, extracted drvout), against 1.252, 1.001 and
1.395 UI and 1.255, 1.309 and 1.202 UI with the replica at code 64.

Lane model
----------

The figures in this group come from schematic block runs of
``model/characterise.py`` at tt, unless a note names another corner.

The first impedance run swept all 64 ZQ codes with two operating points each
and took 98 s. The legs of a unit are in parallel and the pad is held at VDD/2,
so their conductances add. The run now takes codes 0, 1, 2, 4, 8, 16, 32 and
63 and builds every other code from its legs. The sum at code 63 lies within
0.01 % of the run, and the deck with the capacitance and termination runs
takes 15 s.

The first edge run compared each phase code's fall after four ones with the
fall at phase code 0 at another place in the pattern, where it followed nine
ones instead of six. The advance at phase code 3 read 33 ps. With every fall
preceded by the same bits it reads 81 ps, because the tap stacks of the
present predrv keep charge from earlier bits (review case L3). Each segment of
the run now follows a lead-in that ends like a segment, and each fall after a
run of four ones follows exactly four.

The first dqsdly run stepped its code through all 64 values in one 256 ns
transient and took 254 s. Copies at fixed codes, each fed from its own bench
source, now run side by side for 8 ns. The delays of the single bits did not
add up: their sum at code 63 was 780 ps against 763 ps from the run, because a
loaded stage slows the edge into the next. Every bit is a whole number of
identical cells on each stage, so the delay is a smooth function of the code
value, and the run now takes nine codes across the range and interpolates. At
code 42 the interpolation lies within 0.1 ps of the run.

A dqsdly copy at code 63 gave 805 ps in its first clock period and 781.5 ps
from its third on, because a cell's node behind its switch needs two periods
to reach its steady charge. The strobe run reads the fourth period. Note that
a sweep that reads the second period after each code change reads up to about
30 ps off at the top codes (751 ps at code 63 in ``explore/receiver.py
dqsdly``).

A bench-driven dqsdly copy was 8.3 ps faster at code 0 than one driven by
dqssel, whose edge is slower (50 ps against 36 ps from 20 to 80 %). The run
now adds the difference, taken at code 0, to every code.

A noise run of the whole slicer with its clock high sat at the latch's
metastable point with the input-pair drains at 11 mV, so the pair was in
triode and the input-referred noise read 33 mV rms from 1 MHz to 2.5 GHz. The
run now copies the input pair and tail from the slicer netlist with their
drains held at 0.7 VDD, as in the integration phase, and reads 0.24 mV rms.

Training on the model through 216.7 mm (13 dB at 1 GHz) stopped with "a
decision would need bits that are not sent yet" (review case M11). The
receiver decided each bit when it was pushed, so it refused any strobe
instant later than one UI after the bit's start plus the first arrival of the
next bit. That arrival is where the step response first exceeds 1e-6 of its
final value. A small precursor of the frequency-domain response brings it
earlier as the loss grows (0.83 ns at 100 mm, 0.51 ns at 150 mm and 0.33 ns
at 216.7 mm at tt), while the strobe's mid crossing moves later. On
``tests/cases/model_tt_217mm.json`` the old receiver refused the reset strobe
codes 0/0, and the training stopped at its first push.

The receiver now queues the bits of each push and decides each one with the
codes, slicer offsets, noise and jitter of the push that sent it. It holds
its decisions by a whole number of words that the channel sets when the
receiver is made. The delay is none while, at every strobe code, the last bit
of a word is sampled before the next word can reach the far end, and one word
otherwise. A word always covers the latest instant, which lies less than 3 UI
after the start of its bit. The tt, ss and ff files at 150 mm and the 100 mm
file need no delay, and the 216.7 mm file needs one word. The noise is drawn
per bit in the old order, so at 150 mm the decisions are the old receiver's.
``make logic`` (``benches/logic.py``, working tree on top of commit 267d89f)
then gave the same trained codes at tt, ss and ff as before, with the same
word counts (75,592, 81,220 and 75,403).

A first version held every decision one word at every length. The checker
then judged other bits at every point, the codes moved (strobe 1/35 at tt,
1/34 at ss, 0/87 at ff) and train_ss centred at fine code 34 against the
model's 32, one code outside its case. It was not kept.

The logic bench now trains the byte at 100 and 216.7 mm at tt as cases
train_100mm and train_217mm, on copies of the tt file with only the trace
changed (``python3 -m model.lane_model``). The 150 mm training is train_tt.
Both ended done, error-free over 8,576 checked bits, within a code of the
model's own centre (``benches/logic.py --test short_channel`` and ``--test
long_channel``, same working tree).

======  =====  ==========  =================  =================  =======================  =====
Length  Loss   Strobe,     Amplitude,         Phase,             VREF, DQ 0 to 7          CPU
(mm)    (dB)   span        DQ 0 to 7          DQ 0 to 7                                   (s)
======  =====  ==========  =================  =================  =======================  =====
100     6.0    0/77, 69    1 1 1 1 1 1 1 1    2 2 3 1 1 2 1 2    36 36 36 36 37 35 36 36  242
150     9.0    1/38, 57    2 2 2 2 2 2 2 2    1 0 0 0 1 0 3 0    38 40 39 40 38 39 38 39  241
216.7   13.0   1/37, 41    2 2 2 3 2 2 2 2    1 1 1 1 1 2 1 1    40 40 39 41 40 39 40 39  258
======  =====  ==========  =================  =================  =======================  =====

ZQ ends at 27/27 at every length. These come from the model on schematic
block runs at tt. The strobe receiver's delays in the 100 and 216.7 mm files
are those of the 150 mm strobe, because only the trace was changed.

Training on the model through the laminate channel first failed with cause
"no equaliser code opens the channel", although the model's statistical eye
at amplitude 2 and phase 1 was 288 mV. The model took a bit's arrival as the
first step-response sample above 1e-6 of the DC gain, but those responses come
from a 65.5 ns FFT period into which the channel's tail wraps at about that
level, so the arrival read 0.35 ns on the laminate (6.41 ns at 1e-4) and
0.51 ns on the specified channel (1.26 ns at 1e-4). The early arrival made the
model hold every decision one more word, which put the latency out of the
checker's window. The threshold is now 1e-4 of the DC gain. Training through
the laminate then finishes, the model files of tt, ss, ff and 100 mm keep no
latency, the 217 mm file's goes from one word to none, and every case of the
logic bench passes (train_217mm at strobe 1/37, as before).

Byte logic
----------

The figures in this group come from Icarus runs of the byte logic. Where a
note names the lane model, it is ``LaneModel`` on ``tests/cases/model_tt.json``.

The first RTL cost 1.3 ms of Icarus time a word in the ZQ step, before any
Python ran. Icarus reads every automatic variable through a dynamic cast and a
name compare, and the loop indices of ``for (int ...)`` and the automatic
functions were such variables. The checker also compared all 32 candidate
latencies in a procedural loop on every word. Static loop variables,
generate loops of continuous assignments for the generator and the candidate
compares, 16 candidates instead of 32, and a view register that the checker
loads only for words it will judge brought a run of 4000 words in the search
from 2.3 s to 1.1 s (0.28 ms a word).

The first candidate window of the checker (44 to 66 bits) was set from a hand
count of the pipeline and missed the bench's round trip, which is 32 bits plus
the receiver's own transit. No point passed, and training ended with cause 5
on a development stand-in receiver that is not kept. The window now runs from
24 to 54 bits.

The bench first pushed every word into the model, and with the checker's load
signal left high outside the scans it still pushed 546 of 549 words during a
ZQ-only run. The load now follows the scans and the continuous check only, and
the same run pushes 6 times.

The fine scan kept span lengths in 7 bits, so a span holding all 128 fine
codes wrapped to a length of 0. A scan in which every code passed then ended
with cause 7 (no strobe span) instead of a clipped span. The planted word-limit
fault showed it, because it lets every point pass. Span lengths now carry an
eighth bit, and the fault's run ends in done as the fault intends.

A push into the lane model first took about 20 ms at tt, because
``LaneModel.dc_gain`` rebuilt the scikit-rf channel on every call. The model
now keeps that value, and a push of 16 bits takes about 1.5 ms (2.5 ms for
64 bits). In a window of 6000 search words at tt, 2193 words were pushed and
the pushes took 42 of the 45 CPU seconds, so the model's push sets the time
of a training.

That push still spent most of its time in one interpolation per transition
type and in a Python loop that counted the run of ones. One gather over every
transition and a run count built from shifted copies of the bits halved it to
about 0.7 ms, with the same decisions on 32,000 bits, and a training at tt
then took 240 CPU seconds instead of 377.

The notes below on the flow come from runs of ``flow/run.sh`` and from
OpenSTA on their placed blocks at the slow corner
(``sky130_fd_sc_hd__ss_100C_1v60``, 5 % derate).

With the kit's adder map, synthesis turned the error count of each checker
into about ten full adders in series behind the latency mux, and the placed
block had 18.0 ns of data delay on it against the 8 ns word clock. Leaving
adders to ABC (``ADDER_MAP_FILE`` empty) brought that path to 14.0 ns. It
still fails.

The stock repair after clock tree synthesis, even when limited to the worst
5 % of the 2841 failing endpoints, ran for more than seven minutes and was
stopped after 1150 iterations with the worst slack still at -10.0 ns. The
flow now repairs hold, then setup with a bound of 300 iterations on the worst
5 % of endpoints, once after the clock trees and not again after global
routing. That repair took 194 to 344 s, depending on the load of the
machine, and moved the worst slack from -15.2 to -10.5 ns with placement
parasitics.

At 40 % core utilisation (47 % after repair) the detailed router left 15,792
violations after its first iteration and 7,855 after its second. On 2
threads each iteration took 11 to 12 minutes, so the first sign-off run of the
flow bench reached its 50-minute time-out before ``6_final``. Global routing showed no overflow, with met1
and met2 at 47 % and 46 % of their tracks. A lower utilisation is the next
thing to try. It has not been run yet.

The second version of the logic (commits 599fe96 to 93718f1) is smaller and
shallower. ``make cells`` (Yosys with the hierarchy kept, mapped to
sky130hd at tt) gives the cells by module before and after:

==========================================  ==============  ==============  ==============
Module                                      a18a837         599fe96         93718f1
==========================================  ==============  ==============  ==============
Top (sequencer, registers, codes)           9,214           8,597           9,217
Checkers, eight                             9,988           4,968           4,696
Byte counter (``eisq_count``)               none            738             1,140
Generators, eight                           789             789             789
16:8 stages, eight                          256             256             272
ZQ loop                                     297             296             349
Whole byte                                  20,544          15,644          16,463
==========================================  ==============  ==============  ==============

All three columns come from the same script on the RTL of the commit named.
Commit 599fe96 made the logic smaller: each checker compares against its send
history directly (no second copy, the view), the error and bit counters, the
lock and the latency mux exist once for the byte, on the DQ that CHECK_DQ
names, and the search keeps no even and odd window per position, since the
VREF step finds them again. The commits after it added the register stages
below, about 800 cells, most of them flops.

Each path family that failed was given a register stage, and every stage was
placed so that no word of training moves. The lane model draws noise,
jitter and neighbour bits for every bit that the bench pushes, so a single
word more anywhere in a training changes every later draw and can change
the codes. Each change was therefore run through ``make logic`` and its
trained codes compared with those of the RTL before: tt 27/27, strobe 1/38,
span 57; ss 37/45, strobe 1/32, span 48; ff 19/16, strobe 0/86, span 67, with
the same amplitude, phase and VREF codes on every DQ in all three. From
commit 599fe96 on, every run of ``make logic`` on a version that was kept
also gave the same count of
bench words (75592, 81220 and 75403, which include the reads and the
continuous check after training). These are the stages:

* The change of a code is found by comparing the codes with a copy of
  themselves from the word before, and the verdicts are registered, so the
  point engine sees a change two words after it. Each wait is loaded two
  words shorter, so that it ends on the same word, and a wait lasts at
  least three words, because the targets change on its first.
* The narrowest window over the eight DQs is a tree whose first level is
  registered on SEARCH_PAIR, from the lengths that SEARCH_PAIR keeps. The
  rest of the tree and the compare with the best so far end in registers on
  SEARCH_POSITION, and the position's codes are applied on the next word,
  during the next position's strobe wait or on SEARCH_END, whose targets
  take the applied codes directly. Whether a DQ's best run beats its
  position's length is a flag kept as the run grows, one step at a time.
* A run of passing VREF codes grows past the best run exactly when it equals
  it, since a run is never longer than the best, so that enable tests
  equality. The centre of each DQ's best run is kept beside it, and the
  centres of the fine strobe spans beside them, so that the ends of the
  VREF and centring steps only choose.
* The byte's error counter has four registered stages (the chosen DQ's
  sent and received bits, the compare at every latency with the lock and the
  bits in error, their count, the add), and it saturates on the carry of its
  add.
* A register read takes three words: address, the DQ's fields with their
  sums, and the read value. The DQ of the read is registered from the bus.
* The step time-out compares the timer a word ahead, and a flag marks a
  timer that the sequencer has just cleared. Whether the word limit is 0 is
  a flag kept beside it.
* The ZQ loop registers its majority and both candidate means on LAST, so
  that DECIDE only chooses.
* The checkers' flags are updated while a point still compares, even after
  every slicer has failed; only the point engine stops there. A byte whose
  slicers have all failed stays so.

A first attempt that registered each slicer's verdict before the sequencer
used it, and rated a position on a word of its own, added two words to every
point. Training at tt then chose other phase codes on five DQs and a fine
strobe of 37 against the model's centre of 35, and the ``train_tt`` case
failed. It was not kept.

A register read of four words (the sums in a word of their own) moved the
bench's later pushes by a word on every read, and ``opposite_offsets``, which
runs after training and the checks in the same simulation, read offsets of 5
and -7 half steps against an expected "about 4.7" with a band of half of it
either side, so the odd slicer's 7 fell just outside the band's upper edge
(1.5 times the expected value, about 7.0). With three-word reads it reads 3 and
-5. The case takes one noisy VREF window before and one after the forced
offsets, so each reading moves by a few half steps with the draws; the read
stays at three words, and the case is not changed.

Writes from the bus are not registered: a registered write starts training a
word later, and the continuous check answers one more word from the model
before it, which moves every later draw.

The runs of ``make flow`` below took the logic from the first version to a
routed block with no violation. Each is the working tree of this work at the
time, with the changes of its row added to those above it. The slack is the
bench's own, from OpenSTA on the routed block with OpenRCX parasitics at the
slow corner; the wall time depends on the threads and on what else ran.

==========================================================  ==========  ==========  ========
Change                                                      Slow setup  Violations  Wall
==========================================================  ==========  ==========  ========
Smaller logic, code changes from registered compares,       -4.22 ns    0           1858 s
three-word read, four-stage counter, 33 % utilisation,
place density 0.45 (repair on 5 % of endpoints)
Position rating applied a word later, checkers' flags       -2.16 ns    0           1402 s
free of the stop, 16:8 stages on the word clock's
rising edge, repair on every endpoint
Compares side by side in the rating, one signed VREF        -1.28 ns    0           1078 s
difference, counter stages split, read sums, timer
flag, span centres kept, codes of the word before,
16:8 phase per stage
Verdicts registered (waits two words shorter), run          -0.62 ns    0           see below
trackers on equality, read DQ from the bus, ZQ majority
on LAST, counter's own compare
ZQ means and VREF centres kept, repair after global         -0.37 ns    0           1479 s
routing
Word-limit and beaten flags, last-gasp repair               -0.25 ns    0           1317 s
Time-out and start after the steps, repair aiming at        +0.041 ns   0           1114 s
0.3 ns of slack (commit 67d8976)
==========================================================  ==========  ==========  ========

The fourth run's bench was stopped by mistake after its flow had finished,
so its wall time was not recorded; its block was timed afterwards with
``benches/flow.py --skip-flow``. In the sixth run the repair after global
routing ended at +0.05 ns, and detailed routing took about 0.3 ns back, so
the repair now aims at 0.3 ns. In the last run the repair after the clock
trees ended at 0.000 ns and the one after global routing at +0.105 ns, short
of that aim, and the routed block kept +0.041 ns at the slow corner: the
eight flow rows are met, with 41 ps to spare. A run with the repair aim but
without the time-out and start moved was stopped before it finished.

The search and the VREF step then shared one copy of the run-tracker update
in place of one in each state. ``make logic`` gave the same trained codes,
and ``make flow`` on that RTL (eight threads) gave +0.054 ns of setup slack at
the slow corner and 1.970 ns at the fast, hold 0.301 and 0.111 ns, and no
route violation, in 981 s; synthesis mapped 61 fewer cells.

The 16:8 stages first took each word in the middle of its word period, four ns
after the word clock launched it. After the clock trees the word clock
reached its registers 4.2 ns after the serial clock at the slow corner
(divider 1.5 ns, word-clock buffer 0.7 ns, tree 2.0 ns), so that crossing
missed by 2.3 ns. The stages now take each word on the serial edge on which
the word clock rises next, a whole word after its launch, and the SDC times
that crossing over two serial periods. The bits leave half a word later than
before, and the cocotb harness gathers each word's halves on the other
phases, so that the model sees the same words on the same words of the
bench. Each stage keeps its own copy of the divider's phase for its
selects, so that the clock's register drives only the clock buffer and its
feedback.

The word synchroniser was reset by rst_n. With rst_n low from time zero no
falling edge of it reaches the logic, and the word clock stands still while
the divider is held, so the synchroniser stayed unknown and 13 outputs with
it. Its reset now comes from the serial synchroniser's output, which a serial
clock edge sets, and the reset test runs from both starts.

The logic bench first ran on model files from schematic block runs of commit
64fdc42. ``make cases`` wrote them again from the present netlists (extracted
drvout, commit 209b370). ``make logic`` on them, in a working tree on top of
that commit while ``rtl/zq_loop.sv`` was being changed beside it, failed
train_tt (fine code 82 against a model centre of 80), train_217mm (37 against
39) and opposite_offsets (OFFSET moved by 2 and -5 half steps against about
4.7). zq_spare_offset, run on a clean copy of commit 209b370, failed as the
open list expected (codes 26/25 at 0 mV against 27/27 at -30 and +30 mV); the
ZQ calibration notes give its repair. The files now name every netlist they
came from with its hash, and a test fails when one has changed since.

The search kept each DQ's pair with the widest VREF window at fine code 0,
and that window moves by a code from one receiver noise draw to the next. On
the same files train_tt left amplitude 1 on DQ 4 and phase 0 on four DQs, and
training at receiver seed 3 left three DQs at phase 0, whose model eye at
1e-12 is 269.5 mV against 291.1 mV for the best pair (92.6 %). The choice was
studied on the lane model alone (receiver seeds 1 to 5, DQ 0 to 3, tt and ss,
a script outside the repository): one window, at fine code 0 or at the
centred strobe, picked a pair below 97 % of the best eye in 3 to 16 of 16 to
20 trainings, depending on the words compared and the margin. The sum of the
windows at five instants across the strobe span picked a pair within 97 % in
every training at margins of 0 to 3 codes, and its spread over seeds and DQs
was 1.5 codes rms (2.1 at most). Training now rates each DQ's pairs that way
at the centred strobe, with a margin of two codes.

The first version kept the whole search (32 pairs at four positions) before the
rating, and a training took 117,000 words and about 350 CPU seconds. The
search now scans the amplitude codes at phase code 2 only, because the rating
tries every phase code, and a training takes about 64,000 words and 190 to 250
CPU seconds, as before.

Three cases rested on one noise draw. two_spans failed once on the rated
logic (centre 47 against 45), because the plain span's top edge came out at
code 63 in one centring and 67 in the next. opposite_offsets moved the even
slicer's OFFSET by 2 half steps in one run and 4 in another, with the same
codes and the PRBS at another place. train_217mm trained fine code 35 against
a model centre of 33 from the scan at one receiver seed, where the scans at
seeds 7 to 11 give 33 to 36. two_spans now takes the median of three
centrings, opposite_offsets the mean of four re-centrings, and the model's
centre is the mean of the scans at five seeds. Their bounds are unchanged.

The split into one module a file (commit 4c91837) first routed at -0.569 ns of
slow-corner setup slack with 20,178 cells, against +0.041 ns and 19,487 cells
for the single module (``make flow``, four threads). The decoded strobes that
the sequencer passed to the other blocks put the span verdict into the enable
of every run tracker's clear. The blocks now follow the sequencer's state
themselves, as the single block did, and the same flow routed the split logic
at +0.048 ns with 19,472 cells and no violation (commit d6ea75e without the
rating, four threads).

The rating of the equaliser pairs adds about 3,000 cells. On that logic the
flow bench of the ``.ci/run`` on commit d6ea75e (eight threads) left 80
metal-spacing violations on met3 at the die's right edge through eleven
detailed-routing iterations, and a run beside it (four threads) left 97
spacing violations and 26 shorts on met1 near the same edge after 25. The
core was then 598,000 um2 at 33 % utilisation with a placement density of
0.45. The flow now uses 30 % and 0.40, so that the cells spread over more
routing tracks. ``benches/flow.py`` with eight threads on the working tree on
top of commit d6ea75e then routed with no violation, 21,827 cells at 34.5 % of
a 655,514 um2 core, but at -0.146 ns of slow-corner setup slack (hold +0.259
ns, fast corner +1.958 and +0.097 ns). The flow_setup_slow row was then
missed.

Its worst paths at the slow corner ran from the sequencer's state register
through the decode of the four scanning states into the compare enable of all
eight checkers (65 flags each), and from the read path's DQ number through the
buffer trees of its three bits into the fields it selects. Three changes were
run, each with ``benches/flow.py`` on the working tree on top of commit afb05a7:

- The checkers' compare enable now comes from the point register and the limit
  flag alone. The point register is in its compare state only on a word after
  a scanning word; if a time-out or a start leaves the scan on that word, the
  flags take one more word, but they are read only at the end of a point and
  are cleared on the next word. The read path holds its DQ one-hot. On four
  threads the block routed at -0.187 ns: the worst paths were now the
  one-hot DQ bits (still four buffers deep across the sparse core), the state
  decode into the equaliser codes (-0.126 ns) and the bus address from its
  port into the strobe and check registers (-0.131 ns). The logic bench gave
  the same codes, words and seed results as commit d6ea75e in all 26 cases.
- Timing-driven global placement, the flow's default, which the first flow
  configuration had turned off without a recorded reason: -0.101 ns on eight
  threads, with every remaining violation on a path from ``reg_addr`` through
  the address decode into the ZQ code registers.
- The bus registered on the way in, as the Byte logic document describes it: a
  write now takes effect on the second word edge after it is presented. On
  four threads the block routed with no violation and 20,956 cells at +0.473
  ns of setup slack at the slow corner (hold +0.288 ns; fast corner +1.974 and
  +0.095 ns).

With the registered bus, every training starts a word later and the bench's
receivers take one more idle word from their noise draws, so the logic bench
trained on other draws. train_217mm then failed: fine code 36 against the
model's centre of 38 (scans at seeds 7 to 11: 37, 37, 39, 38, 37), with every
DQ at amplitude code 3. Trained at receiver seeds 2 to 5 in a scratch copy of
the bench, the same logic landed 1, 1, 2 and 0 codes below the model's centre,
where the logic of commit afb05a7 landed 1 below to 1 above. The model shows
the cause: at these codes, one VREF code up moves the centre of the scans
about two fine codes down (37.6 at the trained VREF, 35.4 one code up), and
the strobe was centred at the rated VREF before the VREF step moved it. A
last strobe centring at the new VREF codes now ends training when centring is
enabled. It adds about 1,500 words; train_217mm trains fine code 37 against
38 (at seeds 2 to 5 in the scratch copy 0, 1, 0 and 1 codes below), every
logic case passes, and the ten seed cases land within one code of the model's
centre (``benches/logic.py`` and ``benches/logic.py --seeds`` on
the working tree on top of commit afb05a7).

Sweeps
------

The figures in this group come from ``make calib-mc`` on commit 790d1da,
which runs the calib bench at tt, ss and ff with 30 mismatch samples each,
zqcal, the slicers and the pad from their schematics and drvout from its
extraction.

The pull-up after ZQ missed the plan's 3.5 % in 13 of the 90 samples (3 at
tt, 10 at ff), down to -5.87 % (45.18 ohm) at ff sample 15, and the
pull-down missed it in 2 samples, down to -3.99 %. Every sample stayed inside
the specification's 43.2 to 52.8 ohm. Two causes add up. At ff the extracted
drvout at the replica's trip code is already 2.81 % strong without mismatch
(46.65 ohm at code 19), which leaves 0.69 % for everything else. The loop also
rounds the mean of the straight and swapped trip codes up, towards the
stronger leg, so a spare-slicer offset that parts the two trips by an odd
count adds half a step in the strong direction. ff samples 3 and 15 trip at
19 / 20 and 22 / 19 and end at codes 20 and 21, against 19 without mismatch.
The eight samples of the sign-off rows at tt all pass, which is why CI has not
shown this. No fix was made in this part. The replica's match to the drawn
legs at ff and a mean that rounds to the nearer code with an alternating tie
are the changes to try first.

Once the base and data fingers of the drawn stage were moved into the small
legs' model bin (drvout layout), the nominal ff run read -1.11 % on the
pull-up, and the same sweep on commit 84d31ee missed in 4 pull-up and 3
pull-down samples of 90, worst at -4.78 % (tt sample 15) and -4.52 % (ff
sample 15). The two causes above still stand apart from the ff offset. On
that commit the replica's code switches had fingers under 2 um, while the
stage's weight 8 to 32 switches are 3.4 to 4.0 um wide, in the other bin. The
replica has since been drawn on the stage's fingers, and the spare slicer's
inputs now carry kickback capacitors (ZQ calibration).

Run time
--------

The figures in this group come from the lane bench and the whole ``.ci/run``
on the extracted drvout, as named in each note.

On the 32-slice extraction the transistor lane cost 11 to 12.5 CPU s a UI
and held 5.1 GB, and the whole lane bench took 4003, 3427 and 3794 CPU s at
tt, ss and ff in the CI run on commit 4697eb5. Those figures include the
bench's block runs and training, about 570 CPU s, so the lane alone took about
3430, 2860 and 3230 CPU s. Three earlier changes were kept: the step limit
went from 10 to 20 ps (16 to 22 % less CPU time per ns), every sized helper
of the transmit blocks is written at its own size (set-up in seconds instead
of 3.5 minutes), and the fingers of each extracted leg are merged into one
device (6.5 to 5.1 GB).

Four more changes brought the lane under 21 CPU minutes a corner. The bench
now prints ``lane_cpu_s`` (the transistor lane's ngspice run alone) and
``peak_memory_mb`` beside ``cpu_s`` (every run of the bench).

* The bench's ramps were breakpoints, after which ngspice restarts with a
  tenth of the step. Raised-cosine sources with the same half-way instants
  set none. On 24 ns cuts they took 42, 39 and 41 % fewer time points and 28,
  29 and 26 % less CPU time at tt, ss and ff, and moved every edge by 2.6 to
  5.1 ps on average (Transistor lane, Bench sources). A whole lane at tt with
  the old warm-up took 1917 CPU s.
* The strobe receiver's mean started from a table of levels that earlier
  runs had settled to, 0.02 to 0.03 VDD below where it now settles, and no
  bit was compared before 56 ns. A 60 ns run of dqsrx alone (1 to 2 CPU s)
  now gives the level at the corner, and the compare starts at 22 ns, so the
  lane sends 304 bits instead of 376.
* drvout's segments of two and four slices are drawn as one slice each
  (drvout layout), which removes 416 transistors and about 2,650 capacitors
  from each of the lane's two stages.
* The compare starts at 18 ns, over 296 bits. Re-evaluating the 304-bit runs
  from 18 ns found no error, 262 to 264 bits compared and a drift of at most
  0.9 ps at every corner.

=====================================  =================  =================  =================
Transistor lane                        tt                 ss                 ff
=====================================  =================  =================  =================
32 slices, ramps, 376 bits (CI run     about 3430 CPU s,  about 2860 CPU s   about 3230 CPU s
on commit 4697eb5)                     5.1 GB
Raised cosine, 376 bits                1917 CPU s         not run            not run
Raised cosine, 304 bits                1613 CPU s,        1480 CPU s         1666 CPU s
                                       4977 MB
16 slices, 304 bits                    1222 CPU s,        1155 CPU s         1274 CPU s
                                       4318 MB
=====================================  =================  =================  =================

The runs of the last three rows were made outside sign-off, one per corner,
three or four beside each other, with the bench code of commit b6ffbf4
(the second row with its warm-up and mean table put back). The second and
third rows ran on the 32-slice extraction of commit 72ba47d with the codes
that CI trained on commit 4697eb5, and the fourth on the 16-slice extraction
of commit f58985c with codes that the bench trained itself. Every run
compared its bits without error, and its figures are in the Transistor lane
document. ngspice keeps one copy of the kit's binned model cards for every
transistor instance (0.78 MB), and no ngspice setting was found that shares
them (Transistor lane, Bench sources), so the memory follows the transistor
count.

The whole ``.ci/run`` on a clean clone of commit 7917f54, with these lane
changes and the lift-gate fault back in, took 4428 s against 5831 s on
commit 4697eb5. eisq's benches took 3852 s and its four faults 485 s. The
lanes took 1391, 1349 and 1459 CPU s in ngspice (more than outside sign-off,
because five runs shared the machine) and were over after 33 minutes, but
the three window runs, the last rows, started after 44 minutes and took about
15 minutes each. The window deck had no KLU and a 10 ps step limit. With
raised-cosine sources, a 20 ps limit and KLU it took 289, 269 and 334 s at
tt, ss and ff on the same netlists, against 770 s at tt with the 20 ps limit
alone and 580 s with the sources as well. Its figures moved by at most 8 ps
(1.252, 1.001 and 1.394 UI of setup against 1.258, 1.006 and 1.402 UI, and
1.254, 1.308 and 1.200 UI of hold against 1.249, 1.305 and 1.197 UI), against
a limit of 0.5 UI, and every unit found the same count of windows. KLU gave
the launch deck no gain (more than 5.5 minutes a corner, as before), so it
keeps the default solver. The window and reset sweep rows now come first
among the project's own, so that their runs share the lanes' time.

The whole ``.ci/run`` on a clean clone of commit 4ed2086, with that window
deck and order, took 3704 s. eisq's benches took 3187 s and its faults 392 s,
and every figure but the window rows equals the run on commit 7917f54. The
window runs took 260 to 336 s each and now start beside the lanes, while the
launch runs (six minutes each at seven conditions) and the reset sweep (ten
minutes a corner) set the end of the bench phase. The lanes took 1385 to 1553
CPU s, more than in the run before, because the window runs shared the
machine with them. The run misses the 60 minutes by 104 s. A sixth sign-off
job would end the bench phase sooner, but three lanes and three of the
launch and window runs would hold about 21 GB against the machine's 23 GB,
so it was not tried.

The whole ``.ci/run`` on a clean clone of commit a18a837, whose benches,
decks and order equal those of 4ed2086 (the commits between them changed
only documents and the open list), took 3550 s (59 minutes) by CI's landing
report, 154 s less than on 4ed2086 with nothing changed in what runs. That
is the third recorded attempt: it meets an hour, with about a minute to
spare, and misses the plan's 30 minutes. The landing report kept no log, so
that run's per-bench times are not known. The spread of the two runs on the
same benches (about 4 %) is the load of the machine, not the design.

The whole ``.ci/run`` on a clean clone of commit a1d54d5 took 3074 s (51
minutes) with the flow bench in sign-off. The flow bench took 1520 s on eight
threads as one of the five jobs and routed the same block as ``make flow`` on
commit 67d8976. The reset sweep now moves the reset source's corners with
``alter`` and solves with KLU (403 to 464 s a corner against about 600 s),
and the launch deck sets each fine code with ``alter`` instead of reloading
the deck (299 to 433 s a condition). Their figures did not move. eisq's
benches took 2728 s and its faults 268 s. The lanes took 1029, 955 and 1078
CPU s in ngspice, inside the plan's 20 CPU minutes, and the model bench 166,
152 and 186 CPU s, inside its 5. The peak memory was 17.3 GB. That run is
the fourth attempt at the CI time; it meets an hour and misses the plan's
30 minutes.

Each bench's peak memory in that run (largest resident size of any ngspice,
Icarus or KLayout process in its run folders, sampled every 2 s) is below.
Five eisq jobs and drvout's three peaked at 18 GB together. The flow bench
came later: its peak is the largest resident size that ``/usr/bin/time``
gave for a ``make flow`` run with eight threads (a working tree before
commit 0ae8026), not a sample from a CI run.

==============================================  ==========
Bench                                           Peak
==============================================  ==========
lane (transistor lane)                          4.3 GB
launch                                          2.7 GB
window                                          2.4 GB
phase_taps, and its fault                       1.7 GB
model (block runs), and the lift-gate fault     1.7 GB
dqsdly                                          1.1 GB
drvout cap                                      1.1 GB
handover                                        0.9 GB
reset_sweep                                     0.8 GB
zq_impedance, calib, vref_settle                0.7 GB
logic (one of four Icarus runs)                 0.4 GB
drvout DRC (KLayout)                            0.5 GB
flow (OpenROAD, detailed routing), see below    2.2 GB
==============================================  ==========

The model bench took 242, 208 and 279 CPU s at tt, ss and ff in the CI run
on commit 7917f54, inside the plan's 5 CPU minutes now that its block runs
simulate the 16-slice stage (296 to 316 CPU s on commit 4697eb5), and 255,
272 and 305 CPU s in the run on commit 4ed2086, where ff missed by 5 s with
the window runs beside it. A training on the model took 306 to 308 CPU s
inside the lane benches of the first run and 339 to 345 CPU s in the second,
against 3 minutes. The training's time is set by the lane model's push, which
two changes took from about 20 ms to 0.7 ms (Byte logic). The search compares
128 bits at every VREF, amplitude and phase code at four coarse strobe
positions, and shortening it would change what training finds.

The launch rows now also run at the eight supply and temperature points of ss
and ff. Each of those runs took 246 to 358 s and held 2.9 GB in the whole
``.ci/run`` on a clean clone of commit d07dcb7. To pay for part of that, the
launch deck uses KLU, which gave the same figures to six digits at ss, 1.71 V,
0 C and took 474 s against 527 s with the default solver when both ran side by
side (an earlier note found no gain on a busier machine), and the seed cases'
row moved after the launch rows so that they start when the flow bench ends.
That run took 5590 s while other runs used about three cores beside it for
most of its length, so it does not show what the changes saved.

The whole ``.ci/run`` on a clean clone of commit 983d0a1, which changed only
documents after fc52b61, was stopped at 7200 s, CI's limit, on a machine
whose 8 CPUs read AMD EPYC family 23 model 1. There each process took about
twice the CPU time of the run on d07dcb7 (a training 522 to 545 CPU s, a
transistor lane 1472 to 1612 CPU s, a calib run 270 to 358 CPU s). Three
changes followed; the first two were timed together in one whole run on this
machine and the third in the next.

* The byte bench pushed every word it compared into eight receivers of one DQ
  each. A push took about 1.85 ms under the profiler, nearly all of it numpy's
  fixed cost per call on arrays of a few hundred values, and 250,376 pushes
  took 462 of the 531.5 CPU s of a training at tt on
  ``tests/cases/model_tt.json`` (cProfile under cocotb). The byte's receivers
  now decide side by side (Model, Receiver), and the bench asks only for the
  last word of each push, which is all that it keeps. That training gave the
  same codes, words and trace in 149 CPU s, and 300 pushes of random codes and
  sizes at tt, ss and 216.7 mm gave the same decisions as the receivers of one
  DQ.
* ``make check`` runs the tests beside sign-off, and eisq's sign-off takes six
  jobs instead of five. The whole run on a clean clone of commit 6fee126 took
  7031 s: 57 s before sign-off started, a bench phase of 5997 s, in which the
  runs' wall times added up to 99 % of six times its length, and faults of
  979 s, the last five minutes of which shared the machine with the next run. A
  training took 178 to 188 CPU s inside the lane benches and 162 to 231 CPU s
  in the logic bench and the seed cases. The launch deck took 9367 s of the
  jobs' time (15 runs of 214 to 737 s) and the calib bench 6095 s (19 runs).
  The largest memory in use was 18.7 GB, sampled every 20 s, with the three
  lanes, two window runs and the flow bench.
* The launch deck runs its three fine codes in one 17 ns run instead of three
  of 11 ns (Transmit path, Launch delay and windows), and the project's rows
  start with the crossed ZQ points, the reset sweep, dqsdly and vref_settle,
  which share the lanes' time, so that the window and launch runs start when
  the lanes end and short runs close the bench phase. At tt, 1.71 V, 0 C and
  105 C the one-run deck gave the figures of the three-run deck within
  0.03 ps, but for the odd instant at code 77 at 105 C (0.5 ps). A first try
  that went up from code 0 left the odd instant at 127 3.5 ps late, because
  load switches turned on late had not settled, so the deck goes down from 127.
  The whole run on a clean clone of commit 60f5d44 stopped after 6771 s:
  its bench phase took 5975 s and its faults passed, but the reset sweep at
  ff had not finished after its 20-minute time-out, beside the lanes and the
  flow bench (1117 and 1174 s at ss and tt), so eisq's sign-off failed. Every
  other row's worst point and range in the report equal those of the run on
  6fee126, but for the launch rows: their worst points moved by at most
  0.00006 UI, and the highest odd instant at code 77 by 0.0034 UI (1.7 ps,
  0.51837 to 0.51499 UI, inside its band of 0.378 to 0.628 UI). Its launch runs took 235 to 379 s, against 532 to
  737 s for the three-run deck in the run before.
* The reset sweep, calib and flow benches now time out after 40, 20 and 90
  minutes instead of 20, 10 and 60: on this machine a calib run took up to
  538 s (in a fault run) and the flow bench 3150 s. eisq's sign-off takes
  seven jobs (the memory reasoning is beside ``SIGNOFF_JOBS`` in the
  Makefile), because six left about two cores idle while the lanes ran. No
  whole run was made with these two changes.
