* DQS receiver

.subckt dqsrx dqs clke clko vdd vss

* mean of the strobe
xrmean dqs mean vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm (poly resistor table): about 6 ns with xcmean, so the clocks settle 30 ns after a parked strobe starts at ss, ripple about 5 mV at 1 GHz
xcmean mean vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF (MIM table)

* bias
xrbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm: about 105 uA into the diode at tt
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel for a stable mirror

* preamplifier
xtailp tailp nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight times the bias diode: with the 1.6 kohm loads the output pole sits near 5 GHz
xpin1 pren dqs tailp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for gm at low overdrive
xpin2 prep mean tailp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xpin1
xpld1 vdd pren vss sky130_fd_pr__res_high_po_0p35 l=0.6 $ about 1.6 kohm, the same resistor kind as xrbias, so the swing tracks the tail current over corners
xpld2 vdd prep vss sky130_fd_pr__res_high_po_0p35 l=0.6 $ matched to xpld1

* comparator for the rising crossing
xtaile taile nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the bias diode
xine1 dioe pren taile vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both preamplifier outputs move, so each edge drives both halves alike
xine2 cmpe prep taile vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xine1
xlde1 dioe dioe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror sized so the output rises and falls alike: duty 48.6 to 50.3 % over corners
xlde2 cmpe dioe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xlde1

* comparator for the falling crossing
xtailo tailo nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xtaile
xino1 dioo prep tailo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inputs swapped against xine1
xino2 cmpo pren tailo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xino1
xldo1 dioo dioo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xlde1
xldo2 cmpo dioo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xldo1

* clock drivers, inverting
xbep clke cmpe vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives one slicer clock (about 50 fF) and its wire in one stage to keep the delay under 250 ps at ss
xben clke cmpe vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the PMOS
xbop clko cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xbep
xbon clko cmpo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as xben
cw_clke clke vss 10f $ wire estimate, to the even slicer
cw_clko clko vss 10f $ wire estimate, to the odd slicer

.ends dqsrx
