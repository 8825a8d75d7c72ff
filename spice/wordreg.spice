* Word capture register

.subckt wordreg_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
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
xim m mb vdd vss wordreg_inv $ min: internal node
xfm mb m ck ckb vdd vss wordreg_cinv

* slave, open while ck is high
xts mb s ck ckb vdd vss wordreg_tg
xis s q vdd vss wordreg_inv wn=0.65 wp=1.3 $ drives one ser2 input and 8 fF of wire
xfs q s ckb ck vdd vss wordreg_cinv

.ends

.subckt wordreg d0 d1 d2 d3 d4 d5 d6 d7 ckw0 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* buffer the word clock
xcb ckw0 ckb vdd vss wordreg_inv wn=0.84 wp=1.68 $ 3.2 fF on ckw0 (inverter_cin table)
xck ckb ck vdd vss wordreg_inv wn=1.3 wp=2.6 $ 32 clock gates, about 20 fF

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
