* DQ unit pre-driver

.subckt predrv d amp run1 run2 run3 run4 wa wb ac0 ac1 ac2 pc0 pc1
+ gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss

* segment sides
xdata d dbar vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static, settles a UI ahead of the window
xlift1 amp ac0 liftb1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select, settles a UI ahead of the window
xlift2 amp ac1 liftb2 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xlift3 amp ac2 liftb3 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup1 dbar liftb1 up1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup2 dbar liftb2 up2 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup3 dbar liftb3 up3 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xdown1 up1 down1 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select
xdown2 up2 down2 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select
xdown3 up3 down3 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select

* window edges
* Both window edges are the slow falling edge of the same stage, so open and close track over the corners.
xopenup wa slowup vdd vss predrv_slow wn=1.1 $ opening edge for the pull-up gates, slower than the pull-down side to match the shorter gate chain
xopendown wa slowdown vdd vss predrv_slow $ opening edge for the pull-down gates, sped up by the taps below
xclosebar wb wbbar vdd vss predrv_inv wn=0.84 wp=1.68 $ drives the close stage, fan-out near 1 to keep its edge sharp
xclose wbbar slowclose vdd vss predrv_slow wn=0.95 $ weaker than the opening stages, so the window closes late enough to overlap the next
xclosing slowclose closing vdd vss predrv_inv wn=0.84 wp=1.68 $ fan-out 2 into the two window gates

* unit windows, one per side
xwindowup slowup closing openup vdd vss predrv_nor2 wn=0.84 wp=1.68 $ drives four NAND inputs, 16 fF
xwindowdown slowdown closing opendown vdd vss predrv_nor2 wn=0.84 wp=1.68 $ same as the pull-up side

* phase taps on the pull-down opening edge
xtap1_0 slowdown wa run1 pc0 vss predrv_tap width=0.45 length=0.3 $ run 1, phcode bit 0
xtap2_0 slowdown wa run2 pc0 vss predrv_tap width=0.42 length=0.38 $ run 2, phcode bit 0
xtap3_0 slowdown wa run3 pc0 vss predrv_tap width=0.42 length=0.47 $ run 3, phcode bit 0
xtap4_0 slowdown wa run4 pc0 vss predrv_tap width=0.42 length=0.3 $ run 4, phcode bit 0
xtap1_1 slowdown wa run1 pc1 vss predrv_tap width=0.9 length=0.3 $ run 1, phcode bit 1, twice bit 0
xtap2_1 slowdown wa run2 pc1 vss predrv_tap width=0.84 length=0.38 $ run 2, phcode bit 1, twice bit 0
xtap3_1 slowdown wa run3 pc1 vss predrv_tap width=0.84 length=0.47 $ run 3, phcode bit 1, twice bit 0
xtap4_1 slowdown wa run4 pc1 vss predrv_tap width=0.84 length=0.3 $ run 4, phcode bit 1, twice bit 0

* segment gate drivers, one copy per slice
xgp0 openup d gp0 vdd vss predrv_up slices=1 $ segment 0, one slice
xgp1 openup up1 gp1 vdd vss predrv_up slices=1 $ segment 1, one slice
xgp2 openup up2 gp2 vdd vss predrv_up slices=2 $ segment 2, two slices
xgp3 openup up3 gp3 vdd vss predrv_up slices=4 $ segment 3, four slices
xgn0 opendown dbar gn0 vdd vss predrv_down slices=1 $ segment 0, one slice
xgn1 opendown down1 gn1 vdd vss predrv_down slices=1 $ segment 1, one slice
xgn2 opendown down2 gn2 vdd vss predrv_down slices=2 $ segment 2, two slices
xgn3 opendown down3 gn3 vdd vss predrv_down slices=4 $ segment 3, four slices

* wire estimates
cw_openup openup vss 6f $ wire estimate, runs to four segment drivers
cw_opendown opendown vss 6f $ wire estimate, runs to four segment drivers
.ends predrv

* window stage with a slow falling edge
.subckt predrv_slow a y vdd vss wn=1.3
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the node outside the window, not timed
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ weak on purpose: sets the base delay that the taps shorten
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 56 fF (mim_cap table): with the gate load about 70 fF
.ends predrv_slow

* phase-tap leg, a three-high stack enabled by its run flag and phcode bit
.subckt predrv_tap y a run code vss width=0.42 length=0.3
xmsw y a mid1 vss sky130_fd_pr__nfet_01v8 w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)} $ long gate: a step below what a minimum 0.15 um device gives
xmrun mid1 run mid2 vss sky130_fd_pr__nfet_01v8 w={2*width} l={length} ad={2*width*0.29} as={2*width*0.29} pd={2*(2*width+0.29)} ps={2*(2*width+0.29)} $ twice the switch, so the switch sets the step
xmcode mid2 code vss vss sky130_fd_pr__nfet_01v8 w={2*width} l={length} ad={2*width*0.29} as={2*width*0.29} pd={2*(2*width+0.29)} ps={2*(2*width+0.29)} $ twice the switch, so the switch sets the step
.ends predrv_tap

* pull-up gate driver for one slice
.subckt predrv_up open up gp vdd vss slices=1
xgate open up s1 vdd vss predrv_nand2 wn=0.84 wp=0.84 copies={slices} $ 2 fF per input on the window net
xdrive s1 s2 vdd vss predrv_inv wn=0.84 wp=1.68 copies={slices} $ fan-out 3
xout s2 gp vdd vss predrv_inv wn=2.5 wp=5 nf=2 copies={slices} $ fan-out 6 into 37.5 um of PMOS gate (60 fF with wire)
.ends predrv_up

* pull-down gate driver for one slice
.subckt predrv_down open down gn vdd vss slices=1
xgate open down s1 vdd vss predrv_nand2 wn=0.84 wp=0.84 copies={slices} $ 2 fF per input on the window net
xbuffer1 s1 s2 vdd vss predrv_inv wn=0.42 wp=0.84 copies={slices} $ extra inversion: the pull-down gate is active high
xbuffer2 s2 s3 vdd vss predrv_inv wn=0.84 wp=1.68 copies={slices} $ fan-out 2
xout s3 gn vdd vss predrv_inv wn=2 wp=4 nf=2 copies={slices} $ fan-out 4.5 into 19.1 um of NMOS gate (34 fF with wire)
.ends predrv_down

* inverter
.subckt predrv_inv a y vdd vss wn=0.42 wp=0.84 nf=1 copies=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} m={copies} mult={copies}
+ ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)} $ set by the caller
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} m={copies} mult={copies}
+ ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)} $ set by the caller
.ends predrv_inv

* two-input NAND, input a nearest the output
.subckt predrv_nand2 a b y vdd vss wn=0.42 wp=0.42 copies=1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={copies} mult={copies} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={copies} mult={copies} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} mult={copies} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} mult={copies} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
.ends predrv_nand2

* two-input NOR, input a nearest the output
.subckt predrv_nor2 a b y vdd vss wn=0.42 wp=0.84 copies=1
xmpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={copies} mult={copies} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
xmpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={copies} mult={copies} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} mult={copies} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} mult={copies} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
.ends predrv_nor2
