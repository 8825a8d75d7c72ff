* Equaliser flag logic

.subckt eqctl_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
.ends

.subckt eqctl_tg a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: drives one latch node
.ends

.subckt eqctl_cinv a y en enb vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMP2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
.ends

.subckt eqctl_nor2 a b y vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series into about 10 fF
XMP2 y b x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ two in series into about 10 fF
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
.ends

.subckt eqctl_nor3 a b c y vdd vss
XMP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series into about 10 fF
XMP2 x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series into about 10 fF
XMP3 y c x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ three in series into about 10 fF
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
.ends

.subckt eqctl_nor4 a b c d y vdd vss
XMP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ four in series into about 10 fF
XMP2 x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ four in series into about 10 fF
XMP3 x3 c x2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ four in series into about 10 fF
XMP4 y d x3 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ four in series into about 10 fF
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN4 y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
.ends

* Double-edge flop: z is d sampled on either edge of ck, zb its complement
.subckt eqctl_detff d z zb ck ckb vdd vss
xi d db vdd vss eqctl_inv

* latch open while ck is high
xth db x1 ck ckb vdd vss eqctl_tg
xih x1 y1 vdd vss eqctl_inv
xfh y1 x1 ckb ck vdd vss eqctl_cinv

* latch open while ck is low
xtl db x2 ckb ck vdd vss eqctl_tg
xil x2 y2 vdd vss eqctl_inv
xfl y2 x2 ck ckb vdd vss eqctl_cinv

* pass the latch that has just closed
xmh y2 z ck ckb vdd vss eqctl_tg
xml y1 z ckb ck vdd vss eqctl_tg
xo z zb vdd vss eqctl_inv
.ends

* One unit: own stream qd, and the streams one, two and three UI earlier (qa, qb, qc)
.subckt eqctl_unit qa qb qc qd ck ckb amp r1 r2 r3 r4 vdd vss

* sample the previous four bits on both edges
xs1 qa z1 b1 ck ckb vdd vss eqctl_detff
xs2 qb z2 b2 ck ckb vdd vss eqctl_detff
xs3 qc z3 b3 ck ckb vdd vss eqctl_detff

* The own stream changes on the same edge that samples it, so it is delayed by two
* inverters to add hold margin over the ser2 output delay.
xd1 qd e1 vdd vss eqctl_inv
xd2 e1 e2 vdd vss eqctl_inv
xs4 e2 z4 b4 ck ckb vdd vss eqctl_detff

* repeated zero
xamp qd z1 amp vdd vss eqctl_nor2

* run of ones, thermometer coded
xr1 b1 r1 vdd vss eqctl_inv wn=0.42 wp=1.26
xr2 b1 b2 r2 vdd vss eqctl_nor2
xr3 b1 b2 b3 r3 vdd vss eqctl_nor3
xr4 b1 b2 b3 b4 r4 vdd vss eqctl_nor4

.ends

.subckt eqctl q0 q1 q2 q3 ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 amp0 amp1 amp2 amp3
+ run0_1 run0_2 run0_3 run0_4 run1_1 run1_2 run1_3 run1_4 run2_1 run2_2 run2_3 run2_4 run3_1 run3_2 run3_3 run3_4
+ vdd vss
x0 q3 q2 q1 q0 ckw0 ckwb0 amp0 run0_1 run0_2 run0_3 run0_4 vdd vss eqctl_unit
x1 q0 q3 q2 q1 ckw1 ckwb1 amp1 run1_1 run1_2 run1_3 run1_4 vdd vss eqctl_unit
x2 q1 q0 q3 q2 ckw2 ckwb2 amp2 run2_1 run2_2 run2_3 run2_4 vdd vss eqctl_unit
x3 q2 q1 q0 q3 ckw3 ckwb3 amp3 run3_1 run3_2 run3_3 run3_4 vdd vss eqctl_unit
.ends
