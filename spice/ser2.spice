* Split-load 2:1 serialiser

.subckt ser2_inv_min a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: internal node
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends

.subckt ser2_inv_output a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one input of each select gate
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for equal edges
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
xim m mb vdd vss ser2_inv_min $ min: internal node
xfm mb m ck ckb vdd vss ser2_cinv

* slave, open while ck is high
xts mb s ck ckb vdd vss ser2_tg
xis s q vdd vss ser2_inv_output $ drives one input of each select gate
xfs q s ckb ck vdd vss ser2_cinv

.ends

* Latch, open while en is high
.subckt ser2_latch d q en enb vdd vss
xt d x en enb vdd vss ser2_tg
xi x xb vdd vss ser2_inv_min $ min: internal node
xf xb x enb en vdd vss ser2_cinv
xo xb q vdd vss ser2_inv_output $ drives one input of each select gate
.ends

* y = not (a1 b1 + a2 b2)
.subckt ser2_aoi a1 b1 a2 b2 y vdd vss
XMN1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, fast fall turns the output PMOS on
XMN2 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, fast fall turns the output PMOS on
XMN3 y a2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, fast fall turns the output PMOS on
XMN4 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, fast fall turns the output PMOS on
XMP1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP2 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP3 y a2 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP4 y b2 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
.ends

* y = not ((a1 + b1) (a2 + b2))
.subckt ser2_oai a1 b1 a2 b2 y vdd vss
XMP1 y a1 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast rise turns the output NMOS on
XMP2 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast rise turns the output NMOS on
XMP3 y a2 p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast rise turns the output NMOS on
XMP4 p2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, fast rise turns the output NMOS on
XMN1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half the PMOS
XMN2 y b1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half the PMOS
XMN3 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half the PMOS
XMN4 n1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, half the PMOS
.ends

.subckt ser2 d0 d1 ckw ckwb q vdd vss

* The falling edge of every unit's ckw comes 2.0 to 3.5 ns after the ckw0 edge that
* loads wordreg, so all four units capture the same word with wide margins.
xa d0 a ckwb ckw vdd vss ser2_flop
xb d1 b ckwb ckw vdd vss ser2_flop

* hold the second bit through the next low half
xc b c ckw ckwb vdd vss ser2_latch

* Drive the output PMOS from an AND-OR gate and the NMOS from an OR-AND gate. A gap
* between ckw and ckwb then turns only the PMOS off and an overlap only the NMOS, so a
* skewed clock pair can float the stream for a moment but never drive it the wrong way.
xup ckw a ckwb c gp vdd vss ser2_aoi
xdn ckwb a ckw c gn vdd vss ser2_oai
XMP q gp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 25 fF: predrv, four eqctl samplers and wire
XMN q gn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the PMOS for equal edges

cw_q q vss 10f $ wire estimate, stream to its predrv and to eqctl

.ends
