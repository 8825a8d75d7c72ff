* DQ unit pre-driver

.subckt predrv d amp run1 run2 run3 run4 wa wb ac0 ac1 ac2 pc0 pc1
+ gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 vdd vss

* segment sides
xdata d dbar vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static, fans out to three 0.84 um NAND inputs
xlift1 amp ac0 liftb1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select, settles a UI ahead of the window
xlift2 amp ac1 liftb2 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xlift3 amp ac2 liftb3 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup1 dbar liftb1 up1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup2 dbar liftb2 up2 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xup3 dbar liftb3 up3 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static select
xdown1 up1 down1 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select
xdown2 up2 down2 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select
xdown3 up3 down3 vdd vss predrv_inv wn=0.42 wp=0.84 $ min size: static select

* unit window
xwindow wa wb windowb vdd vss predrv_nand2 wn=2 wp=2 $ 2 um: drives both window stages and the tap legs, about 16 fF (inverter_cin table)

* pull-up window
xopenup windowb openup vdd vss predrv_window $ same base devices as the pull-down side, so both edges start together

* pull-down window and phase taps
xopendown windowb opendown vdd vss predrv_window $ taps below only add drive to its rising edge
xtap1_0 run1 pc0 tapb1_0 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap2_0 run2 pc0 tapb2_0 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap3_0 run3 pc0 tapb3_0 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap4_0 run4 pc0 tapb4_0 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap1_1 run1 pc1 tapb1_1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap2_1 run2 pc1 tapb2_1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap3_1 run3 pc1 tapb3_1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xtap4_1 run4 pc1 tapb4_1 vdd vss predrv_nand2 wn=0.42 wp=0.42 $ min size: static enable
xleg1_0 windowb tapb1_0 opendown vdd predrv_leg weight=1 $ one step
xleg2_0 windowb tapb2_0 opendown vdd predrv_leg weight=1 $ one step
xleg3_0 windowb tapb3_0 opendown vdd predrv_leg weight=1 $ one step
xleg4_0 windowb tapb4_0 opendown vdd predrv_leg weight=1 $ one step
xleg1_1 windowb tapb1_1 opendown vdd predrv_leg weight=2 $ two steps
xleg2_1 windowb tapb2_1 opendown vdd predrv_leg weight=2 $ two steps
xleg3_1 windowb tapb3_1 opendown vdd predrv_leg weight=2 $ two steps
xleg4_1 windowb tapb4_1 opendown vdd predrv_leg weight=2 $ two steps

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
cw_windowb windowb vss 4f $ wire estimate, shared by both window stages
cw_openup openup vss 6f $ wire estimate, runs to four segment drivers
cw_opendown opendown vss 6f $ wire estimate, runs to four segment drivers
.ends predrv

* window stage with a slow rising edge
.subckt predrv_window a y vdd vss wn=2.0
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ weak on purpose: sets the base delay that the taps shorten
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ closes the window a little later than it opens, for overlap
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 38 fF (mim_cap table): with the gate load about 55 fF
.ends predrv_window

* phase-tap leg, enabled low
.subckt predrv_leg a enb y vdd weight=1
xmen mid enb vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*weight} l=0.15 ad={0.84*weight*0.29} as={0.84*weight*0.29} pd={2*(0.84*weight+0.29)} ps={2*(0.84*weight+0.29)} $ twice the switch, so the stack is near one min device
xmsw y a mid vdd sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15 ad={0.42*weight*0.29} as={0.42*weight*0.29} pd={2*(0.42*weight+0.29)} ps={2*(0.42*weight+0.29)} $ one step per 0.42 um
.ends predrv_leg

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
