* Split-load 2:1 serialiser

.subckt ser2_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
.ends

.subckt ser2_tg a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
.ends

.subckt ser2_cinv a y en enb vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMP2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
.ends

* Rising-edge flop
.subckt ser2_flop d q ck ckb vdd vss

* master, open while ck is low
xtm d m ckb ck vdd vss ser2_tg
xim m mb vdd vss ser2_inv
xfm mb m ck ckb vdd vss ser2_cinv

* slave, open while ck is high
xts mb s ck ckb vdd vss ser2_tg
xis s q vdd vss ser2_inv wn=0.65 wp=1.3
xfs q s ckb ck vdd vss ser2_cinv

.ends

* Latch, open while en is high
.subckt ser2_latch d q en enb vdd vss
xt d x en enb vdd vss ser2_tg
xi x xb vdd vss ser2_inv
xf xb x enb en vdd vss ser2_cinv
xo xb q vdd vss ser2_inv wn=0.65 wp=1.3
.ends

* y = not (a1 b1 + a2 b2 + a3 b3)
.subckt ser2_aoi a1 b1 a2 b2 a3 b3 y vdd vss
XMN1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN2 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN3 y a2 n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN4 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN5 y a3 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN6 n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMP1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
XMP2 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
XMP3 p2 a2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
XMP4 p2 b2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
XMP5 y a3 p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
XMP6 y b3 p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ three in series
.ends

.subckt ser2 d0 d1 ckw ckwb q vdd vss

* capture both bits on the falling word clock
xa d0 a ckwb ckw vdd vss ser2_flop
xb d1 b ckwb ckw vdd vss ser2_flop

* hold the second bit through the next low half
xc b c ckw ckwb vdd vss ser2_latch

* select with a hazard-free mux, one copy per output device
xmp ckw a ckwb c a c gp vdd vss ser2_aoi
xmn ckw a ckwb c a c gn vdd vss ser2_aoi
XMP q gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 fF: predrv, four eqctl samplers and wire
XMN q gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS for equal edges

cw_q q vss 10f $ wire estimate, stream to its predrv and to eqctl

.ends
