* Word clock divider

.subckt div2_inv_min a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends

.subckt div2_inv_double a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice min: four NOR inputs
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges
.ends

.subckt div2_inv_split a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice min: drives the output inverter
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ wide PMOS evens the rise and fall through the flop
.ends

.subckt div2_inv_driver a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fan-out 5 into about 50 fF
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the NMOS for equal edges
.ends

.subckt div2_tg_min a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: input 2 UI ahead of the edge
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the NMOS
.ends

.subckt div2_tg_double a y n p vdd vss
XMN a n y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice min: flop output path and splitter delay match
XMP a p y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the NMOS
.ends

.subckt div2_cinv a y en enb vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMP2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
XMN1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min: keeper only
.ends

.subckt div2_nand a b y vdd vss
XMN1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, twice min
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as an inverter PMOS
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as an inverter PMOS
.ends

.subckt div2_nor a b y vdd vss
XMP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ two in series, drives the resampler and splitter
XMP2 y b x vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ two in series, drives the resampler and splitter
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matches the PMOS stack
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matches the PMOS stack
.ends

* Rising-edge flop, cleared while rn is low (r is its complement)
.subckt div2_flop d ck rn r q vdd vss

* buffer the clock locally
xcb ck cb vdd vss div2_inv_min $ min: 1.6 fF on the clkbuf line (inverter_cin table)
xci cb ci vdd vss div2_inv_min $ min: drives six small clock gates

* master, open while ck is low
xtm d m cb ci vdd vss div2_tg_min $ min: input 2 UI ahead of the edge
xnm m rn mb vdd vss div2_nand
xfm mb m ci cb vdd vss div2_cinv

* slave, open while ck is high
xts mb s ci cb vdd vss div2_tg_double $ twice min: on the clock-to-output path
xns s r q vdd vss div2_nor
xfs q s cb ci vdd vss div2_cinv

.ends

* True and complement outputs, an inverter matched by an always-on pass gate
.subckt div2_split q ckw ckwb vdd vss
xb q a vdd vss div2_inv_split $ wide PMOS evens the rise and fall through the flop
xi a x vdd vss div2_inv_split $ same as xb
xt a y vdd vss vdd vss div2_tg_double $ delay of xi into the same load
xo y ckw vdd vss div2_inv_driver $ fan-out 5 into about 50 fF
xob x ckwb vdd vss div2_inv_driver $ fan-out 5 into about 50 fF
.ends

.subckt div2 ck0 ck90 ck180 ck270 rstn ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 vdd vss

* synchronise the reset release to ck180
xrst rstn rst vdd vss div2_inv_min $ min: static after release
xs1 vdd ck180 rstn rst s1 vdd vss div2_flop
xs2 s1 ck180 rstn rst rs vdd vss div2_flop
xrs rs rsb vdd vss div2_inv_double $ twice min: four NOR inputs

* divide ck0 by two
xf0 ckwb0 ck0 rs rsb w0 vdd vss div2_flop

* resample on the next three phases
xf1 w0 ck90 rs rsb w1 vdd vss div2_flop
xf2 w1 ck180 rs rsb w2 vdd vss div2_flop
xf3 w2 ck270 rs rsb w3 vdd vss div2_flop

* Load w3 with a spare flop so that it matches w0 to w2, each of which also feeds the
* next resampler. Without it ckw3 came out about 30 ps early.
xf4 w3 ck0 rs rsb spare vdd vss div2_flop

* drive the word clocks
xo0 w0 ckw0 ckwb0 vdd vss div2_split
xo1 w1 ckw1 ckwb1 vdd vss div2_split
xo2 w2 ckw2 ckwb2 vdd vss div2_split
xo3 w3 ckw3 ckwb3 vdd vss div2_split

* Each word clock drives one ser2 and one eqctl unit (about 27 fF of gate), and ckw0 also
* wordreg and the logic clock (7 fF).
cw_ckw0 ckw0 vss 15f $ wire estimate
cw_ckw1 ckw1 vss 15f $ wire estimate
cw_ckw2 ckw2 vss 15f $ wire estimate
cw_ckw3 ckw3 vss 15f $ wire estimate
cw_ckwb0 ckwb0 vss 15f $ wire estimate
cw_ckwb1 ckwb1 vss 15f $ wire estimate
cw_ckwb2 ckwb2 vss 15f $ wire estimate
cw_ckwb3 ckwb3 vss 15f $ wire estimate

.ends
