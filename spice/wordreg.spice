* Word capture register

.subckt wordreg_inv_min a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: internal node
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends

.subckt wordreg_inv_output a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one ser2 input and 8 fF of wire
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for equal edges
.ends

.subckt wordreg_inv_double a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3.2 fF on ckw0 (inverter_cin table)
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
.ends

.subckt wordreg_inv_clock a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 32 clock gates, about 20 fF
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the NMOS for equal edges
.ends

.subckt wordreg_tg a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
.ends

.subckt wordreg_cinv a y en enb vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMP2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
.ends

* Rising-edge flop on a shared local clock pair
.subckt wordreg_flop d q ck ckb vdd vss

* master, open while ck is low
xtm d m ckb ck vdd vss wordreg_tg
xim m mb vdd vss wordreg_inv_min $ min: internal node
xfm mb m ck ckb vdd vss wordreg_cinv

* slave, open while ck is high
xts mb s ck ckb vdd vss wordreg_tg
xis s q vdd vss wordreg_inv_output $ drives one ser2 input and 8 fF of wire
xfs q s ckb ck vdd vss wordreg_cinv

.ends

.subckt wordreg d0 d1 d2 d3 d4 d5 d6 d7 ckw0 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* buffer the word clock
xcb ckw0 ckb vdd vss wordreg_inv_double $ 3.2 fF on ckw0 (inverter_cin table)
xck ckb ck vdd vss wordreg_inv_clock $ 32 clock gates, about 20 fF

* capture the word
x0 d0 q0 ck ckb vdd vss wordreg_flop
x1 d1 q1 ck ckb vdd vss wordreg_flop
x2 d2 q2 ck ckb vdd vss wordreg_flop
x3 d3 q3 ck ckb vdd vss wordreg_flop
x4 d4 q4 ck ckb vdd vss wordreg_flop
x5 d5 q5 ck ckb vdd vss wordreg_flop
x6 d6 q6 ck ckb vdd vss wordreg_flop
x7 d7 q7 ck ckb vdd vss wordreg_flop

* Each bit runs to one ser2 unit across the serialiser row.
cw_q0 q0 vss 8f $ wire estimate
cw_q1 q1 vss 8f $ wire estimate
cw_q2 q2 vss 8f $ wire estimate
cw_q3 q3 vss 8f $ wire estimate
cw_q4 q4 vss 8f $ wire estimate
cw_q5 q5 vss 8f $ wire estimate
cw_q6 q6 vss 8f $ wire estimate
cw_q7 q7 vss 8f $ wire estimate

.ends
