* Equaliser flag logic

.subckt eqctl_inv_min a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light loads and delays
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends

.subckt eqctl_inv_double a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice min: drives the output node through a pass gate
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
.ends

.subckt eqctl_inv_flag a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: the fall is not critical
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches the NOR2 rise into about 9 fF
.ends

.subckt eqctl_tg_min a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: drives one latch node
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the NMOS
.ends

.subckt eqctl_tg_double a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice min: on the flag path
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the NMOS
.ends

.subckt eqctl_cinv a y en enb vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMP2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
.ends

.subckt eqctl_nor2 a b y vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ two in series into about 9 fF
XMP2 y b x vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ two in series into about 9 fF
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: one device pulls down
.ends

.subckt eqctl_nand2 a b y vdd vss
XMN1 y a x vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ two in series into three flag gates, about 8 fF
XMN2 x b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ two in series into three flag gates, about 8 fF
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as an inverter PMOS
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as an inverter PMOS
.ends

* Double-edge flop that samples d on both edges of ck
.subckt eqctl_detff d z ck ckb vdd vss
xi d db vdd vss eqctl_inv_min $ min: 1.6 fF on the stream

* latch open while ck is high
xth db x1 ck ckb vdd vss eqctl_tg_min $ min: drives one latch node
xih x1 y1 vdd vss eqctl_inv_double $ twice min: drives the output node through xml
xfh y1 x1 ckb ck vdd vss eqctl_cinv

* latch open while ck is low
xtl db x2 ckb ck vdd vss eqctl_tg_min $ min: drives one latch node
xil x2 y2 vdd vss eqctl_inv_double $ twice min: drives the output node through xmh
xfl y2 x2 ck ckb vdd vss eqctl_cinv

* pass the latch that has just closed
xmh y2 z ck ckb vdd vss eqctl_tg_double $ twice min: on the flag path
xml y1 z ckb ck vdd vss eqctl_tg_double $ twice min: on the flag path
.ends

* One unit, sampling its own stream (qd) and the streams one, two and three UI earlier (qa, qb, qc)
.subckt eqctl_unit qa qb qc qd ck ckb amp r1 r2 r3 r4 vdd vss

* sample the previous four bits on both edges
xs1 qa z1 ck ckb vdd vss eqctl_detff
xs2 qb z2 ck ckb vdd vss eqctl_detff
xs3 qc z3 ck ckb vdd vss eqctl_detff

* The own stream changes on the same edge that samples it, so it is delayed by two
* inverters to add hold margin over the ser2 output delay.
xd1 qd e1 vdd vss eqctl_inv_min $ min: a delay, not a driver
xd2 e1 e2 vdd vss eqctl_inv_min $ min: a delay, not a driver
xs4 e2 z4 ck ckb vdd vss eqctl_detff

* repeated zero
xamp qd z1 amp vdd vss eqctl_nor2

* run of ones, thermometer coded, every flag two gates after its samples
xb1 z1 b1 vdd vss eqctl_inv_min $ min: one inverter input
xb3 z3 b3 vdd vss eqctl_inv_min $ min: one NOR input
xn12 z1 z2 n12 vdd vss eqctl_nand2
xn34 z3 z4 n34 vdd vss eqctl_nand2
xr1 b1 r1 vdd vss eqctl_inv_flag $ matches the NOR2 rise into about 9 fF
xr2 n12 r2 vdd vss eqctl_inv_flag $ matches the NOR2 rise into about 9 fF
xr3 n12 b3 r3 vdd vss eqctl_nor2
xr4 n12 n34 r4 vdd vss eqctl_nor2

.ends

.subckt eqctl q0 q1 q2 q3 ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 amp0 amp1 amp2 amp3
+ run0_1 run0_2 run0_3 run0_4 run1_1 run1_2 run1_3 run1_4 run2_1 run2_2 run2_3 run2_4 run3_1 run3_2 run3_3 run3_4
+ vdd vss
x0 q3 q2 q1 q0 ckw0 ckwb0 amp0 run0_1 run0_2 run0_3 run0_4 vdd vss eqctl_unit
x1 q0 q3 q2 q1 ckw1 ckwb1 amp1 run1_1 run1_2 run1_3 run1_4 vdd vss eqctl_unit
x2 q1 q0 q3 q2 ckw2 ckwb2 amp2 run2_1 run2_2 run2_3 run2_4 vdd vss eqctl_unit
x3 q2 q1 q0 q3 ckw3 ckwb3 amp3 run3_1 run3_2 run3_3 run3_4 vdd vss eqctl_unit

* Each flag runs to its predrv.
cw_amp0 amp0 vss 5f $ wire estimate
cw_amp1 amp1 vss 5f $ wire estimate
cw_amp2 amp2 vss 5f $ wire estimate
cw_amp3 amp3 vss 5f $ wire estimate
cw_run0_1 run0_1 vss 5f $ wire estimate
cw_run0_2 run0_2 vss 5f $ wire estimate
cw_run0_3 run0_3 vss 5f $ wire estimate
cw_run0_4 run0_4 vss 5f $ wire estimate
cw_run1_1 run1_1 vss 5f $ wire estimate
cw_run1_2 run1_2 vss 5f $ wire estimate
cw_run1_3 run1_3 vss 5f $ wire estimate
cw_run1_4 run1_4 vss 5f $ wire estimate
cw_run2_1 run2_1 vss 5f $ wire estimate
cw_run2_2 run2_2 vss 5f $ wire estimate
cw_run2_3 run2_3 vss 5f $ wire estimate
cw_run2_4 run2_4 vss 5f $ wire estimate
cw_run3_1 run3_1 vss 5f $ wire estimate
cw_run3_2 run3_2 vss 5f $ wire estimate
cw_run3_3 run3_3 vss 5f $ wire estimate
cw_run3_4 run3_4 vss 5f $ wire estimate
.ends
