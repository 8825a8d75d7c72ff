* ZQ calibration replica and spare slicer

.subckt zqcal pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 step swap clk zq cmp vdd vss

* code buffers
xipu0 pu0 pub0 vdd vss zqcal_inv
xipu1 pu1 pub1 vdd vss zqcal_inv
xipu2 pu2 pub2 vdd vss zqcal_inv
xipu3 pu3 pub3 vdd vss zqcal_inv
xipu4 pu4 pub4 vdd vss zqcal_inv
xipu5 pu5 pub5 vdd vss zqcal_inv
xipd0 pd0 pdb0 vdd vss zqcal_inv
xipd1 pd1 pdb1 vdd vss zqcal_inv
xipd2 pd2 pdb2 vdd vss zqcal_inv
xipd3 pd3 pdb3 vdd vss zqcal_inv
xipd4 pd4 pdb4 vdd vss zqcal_inv
xipd5 pd5 pdb5 vdd vss zqcal_inv
xrpd0 pdb0 pdr0 vdd vss zqcal_inv
xrpd1 pdb1 pdr1 vdd vss zqcal_inv
xrpd2 pdb2 pdr2 vdd vss zqcal_inv
xrpd3 pdb3 pdr3 vdd vss zqcal_inv
xrpd4 pdb4 pdr4 vdd vss zqcal_inv
xrpd5 pdb5 pdr5 vdd vss zqcal_inv

* step and swap, both polarities
xistep step stepb vdd vss zqcal_inv
xrstep stepb stepr vdd vss zqcal_inv
xiswap swap swapb vdd vss zqcal_inv
xrswap swapb swapr vdd vss zqcal_inv

* spare slicer clock
xiclk clk clkb vdd vss zqcal_inv
xrclk clkb sclk vdd vss zqcal_inv_clock

* replica legs
* The pull-up on zq is on only in the pull-up step and the internal pair only in the pull-down step,
* so the replica draws 3.75 mA from one pair at a time.
xupzq pub0 pub1 pub2 pub3 pub4 pub5 stepr zq vdd vss zqcal_pullup
xupmid pub0 pub1 pub2 pub3 pub4 pub5 stepb mid vdd vss zqcal_pullup
xdownmid pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 stepr mid vdd vss zqcal_pulldown

* VDD/2 reference
xrreftop ref vdd vss sky130_fd_pr__res_high_po w=1.41 l=30 $ about 7.2 kohm a side and 125 uA, wide and long for matching because a ratio error goes straight into the code
xrrefbot ref vss vss sky130_fd_pr__res_high_po w=1.41 l=30 $ matched to xrreftop
xcreftop ref vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF a side, so slicer kickback settles in about 1.5 ns, well inside a compare
xcrefbot ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcreftop, so supply steps move ref by half

* node select, zq in the pull-up step and mid in the pull-down step
xselzqn zq stepb node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC, only the slicer's kickback
xselzqp zq stepr node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, both conduct at VDD/2
xselmidn mid stepr node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xselzqn
xselmidp mid stepb node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xselzqp
xselrefn ref vdd refsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, so ref sees the same switch and load as the node
xselrefp ref vss refsel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, matched to xselzqp

* input swap
xswnpn node swapb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node to inp when straight, carries no DC
xswnpp node swapr inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
xswrnn refsel swapb inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref to inn when straight
xswrnp refsel swapr inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
xswrpn refsel swapr inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ref to inp when swapped
xswrpp refsel swapb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
xswnnn node swapr inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node to inn when swapped
xswnnp node swapb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* spare slicer, the data slicer's own cell
xslicer inp inn sclk cmp cmpb vdd vss slicer

* kickback capacitors on the slicer inputs
* The slicer's kickback through the swap and select switches left up to three codes of offset that
* the swap does not cancel. About 0.5 pF on each input holds inp and inn through the strobe.
xckickp inp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ about 0.5 pF
xckickn inn vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ matched to xckickp

* wires
cw_zq zq vss 30f $ wire estimate, replica to the ZQ pad
cw_mid mid vss 10f $ wire estimate
cw_ref ref vss 10f $ wire estimate, divider and capacitors
cw_node node vss 5f $ wire estimate
cw_refsel refsel vss 5f $ wire estimate, matched to cw_node
cw_inp inp vss 5f $ wire estimate, switches to the slicer
cw_inn inn vss 5f $ wire estimate, matched to cw_inp
cw_sclk sclk vss 10f $ wire estimate, clock buffer to the slicer
cw_cmp cmp vss 20f $ wire estimate, route to the logic
cw_cmpb cmpb vss 20f $ wire estimate, the same route length as cmp so both sides load alike
.ends zqcal

* replica pull-up: a fifth of a unit on the stage's fingers
* Every transistor has the finger width and length of its drvout_slice1 device, so it sits in the
* same model bin as the stage's. A fifth of a unit is 1.6 slices, which is not a whole number of
* fingers for most devices, so each count is rounded to whole fingers. Each leg holds five-resistor
* strings of every unit resistor of that leg, at the stage's widths, and all lengths in a leg are
* scaled together on the kit model at tt so that the leg carries a fifth of the extracted unit leg's
* current at VDD/2.
.subckt zqcal_pullup pub0 pub1 pub2 pub3 pub4 pub5 gate out vdd vss
xpbase rpbase gate vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=10 ad=3.19 as=3.828 pd=24.9 ps=29.88 $ base leg: switch, 10 fingers of 2.2 um, 9.6 rounded up
xrpbasea1 rpbase rpbasea_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.375 m=2 mult=2 $ base leg: slice1's 2.85 um resistor, two strings of five
xrpbasea2 rpbasea_1 rpbasea_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.375 m=2 mult=2 $ base leg: slice1's 2.85 um resistor, two strings of five
xrpbasea3 rpbasea_2 rpbasea_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.375 m=2 mult=2 $ base leg: slice1's 2.85 um resistor, two strings of five
xrpbasea4 rpbasea_3 rpbasea_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.375 m=2 mult=2 $ base leg: slice1's 2.85 um resistor, two strings of five
xrpbasea5 rpbasea_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.375 m=2 mult=2 $ base leg: slice1's 2.85 um resistor, two strings of five
xrpbaseb1 rpbase rpbaseb_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.355 m=3 mult=3 $ base leg: slice2's and slice4's 5.73 um resistors, three strings of five
xrpbaseb2 rpbaseb_1 rpbaseb_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.355 m=3 mult=3 $ base leg: slice2's and slice4's 5.73 um resistors, three strings of five
xrpbaseb3 rpbaseb_2 rpbaseb_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.355 m=3 mult=3 $ base leg: slice2's and slice4's 5.73 um resistors, three strings of five
xrpbaseb4 rpbaseb_3 rpbaseb_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.355 m=3 mult=3 $ base leg: slice2's and slice4's 5.73 um resistors, three strings of five
xrpbaseb5 rpbaseb_4 out vss sky130_fd_pr__res_high_po w=5.73 l=1.355 m=3 mult=3 $ base leg: slice2's and slice4's 5.73 um resistors, three strings of five
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ weight 1: code switch, 2 fingers of 1.26 um, 1.6 rounded up
xpdata0 rp0 gate cp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ weight 1: data switch, 2 fingers of 1 um, 1.6 rounded up
xrp0a1 rp0 rp0a_1 vss sky130_fd_pr__res_high_po w=0.35 l=20.045 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrp0a2 rp0a_1 rp0a_2 vss sky130_fd_pr__res_high_po w=0.35 l=20.045 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrp0a3 rp0a_2 rp0a_3 vss sky130_fd_pr__res_high_po w=0.35 l=20.045 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrp0a4 rp0a_3 rp0a_4 vss sky130_fd_pr__res_high_po w=0.35 l=20.045 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrp0a5 rp0a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=20.045 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrp0b1 rp0 rp0b_1 vss sky130_fd_pr__res_high_po w=0.69 l=21.075 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrp0b2 rp0b_1 rp0b_2 vss sky130_fd_pr__res_high_po w=0.69 l=21.075 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrp0b3 rp0b_2 rp0b_3 vss sky130_fd_pr__res_high_po w=0.69 l=21.075 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrp0b4 rp0b_3 rp0b_4 vss sky130_fd_pr__res_high_po w=0.69 l=21.075 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrp0b5 rp0b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=21.075 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrp0c1 rp0 rp0c_1 vss sky130_fd_pr__res_high_po w=1.41 l=21.475 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrp0c2 rp0c_1 rp0c_2 vss sky130_fd_pr__res_high_po w=1.41 l=21.475 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrp0c3 rp0c_2 rp0c_3 vss sky130_fd_pr__res_high_po w=1.41 l=21.475 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrp0c4 rp0c_3 rp0c_4 vss sky130_fd_pr__res_high_po w=1.41 l=21.475 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrp0c5 rp0c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=21.475 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ weight 2: code switch, 2 fingers of 2.52 um, 1.6 rounded up
xpdata1 rp1 gate cp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ weight 2: data switch, 2 fingers of 1 um, 1.6 rounded up
xrp1a1 rp1 rp1a_1 vss sky130_fd_pr__res_high_po w=0.35 l=7.395 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrp1a2 rp1a_1 rp1a_2 vss sky130_fd_pr__res_high_po w=0.35 l=7.395 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrp1a3 rp1a_2 rp1a_3 vss sky130_fd_pr__res_high_po w=0.35 l=7.395 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrp1a4 rp1a_3 rp1a_4 vss sky130_fd_pr__res_high_po w=0.35 l=7.395 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrp1a5 rp1a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=7.395 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrp1b1 rp1 rp1b_1 vss sky130_fd_pr__res_high_po w=0.69 l=7.69 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrp1b2 rp1b_1 rp1b_2 vss sky130_fd_pr__res_high_po w=0.69 l=7.69 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrp1b3 rp1b_2 rp1b_3 vss sky130_fd_pr__res_high_po w=0.69 l=7.69 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrp1b4 rp1b_3 rp1b_4 vss sky130_fd_pr__res_high_po w=0.69 l=7.69 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrp1b5 rp1b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=7.69 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrp1c1 rp1 rp1c_1 vss sky130_fd_pr__res_high_po w=1.41 l=7.775 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrp1c2 rp1c_1 rp1c_2 vss sky130_fd_pr__res_high_po w=1.41 l=7.775 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrp1c3 rp1c_2 rp1c_3 vss sky130_fd_pr__res_high_po w=1.41 l=7.775 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrp1c4 rp1c_3 rp1c_4 vss sky130_fd_pr__res_high_po w=1.41 l=7.775 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrp1c5 rp1c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=7.775 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 nf=3 ad=1.462 as=1.462 pd=11.24 ps=11.24 $ weight 4: code switch, 3 fingers of 2.52 um, 3.2 rounded down
xpdata2 rp2 gate cp2 vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 nf=2 ad=0.4408 as=0.8816 pd=3.62 ps=7.24 $ weight 4: data switch, 2 fingers of 1.52 um, 1.6 rounded up
xrp2a1 rp2 rp2a_1 vss sky130_fd_pr__res_high_po w=0.35 l=2.295 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrp2a2 rp2a_1 rp2a_2 vss sky130_fd_pr__res_high_po w=0.35 l=2.295 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrp2a3 rp2a_2 rp2a_3 vss sky130_fd_pr__res_high_po w=0.35 l=2.295 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrp2a4 rp2a_3 rp2a_4 vss sky130_fd_pr__res_high_po w=0.35 l=2.295 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrp2a5 rp2a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=2.295 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrp2b1 rp2 rp2b_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.27 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrp2b2 rp2b_1 rp2b_2 vss sky130_fd_pr__res_high_po w=0.69 l=2.27 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrp2b3 rp2b_2 rp2b_3 vss sky130_fd_pr__res_high_po w=0.69 l=2.27 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrp2b4 rp2b_3 rp2b_4 vss sky130_fd_pr__res_high_po w=0.69 l=2.27 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrp2b5 rp2b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=2.27 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrp2c1 rp2 rp2c_1 vss sky130_fd_pr__res_high_po w=1.41 l=2.21 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrp2c2 rp2c_1 rp2c_2 vss sky130_fd_pr__res_high_po w=1.41 l=2.21 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrp2c3 rp2c_2 rp2c_3 vss sky130_fd_pr__res_high_po w=1.41 l=2.21 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrp2c4 rp2c_3 rp2c_4 vss sky130_fd_pr__res_high_po w=1.41 l=2.21 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrp2c5 rp2c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=2.21 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=5 ad=2.923 as=2.923 pd=21.9 ps=21.9 $ weight 8: code switch, 5 fingers of 3.36 um, 4.8 rounded up
xpdata3 rp3 gate cp3 vdd sky130_fd_pr__pfet_01v8 w=4.56 l=0.15 nf=3 ad=0.8816 as=0.8816 pd=7.24 ps=7.24 $ weight 8: data switch, 3 fingers of 1.52 um, 3.2 rounded down
xrp3a1 rp3 rp3a_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.02 m=2 mult=2 $ weight 8: slice1's 0.69 um resistor, two strings of five
xrp3a2 rp3a_1 rp3a_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.02 m=2 mult=2 $ weight 8: slice1's 0.69 um resistor, two strings of five
xrp3a3 rp3a_2 rp3a_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.02 m=2 mult=2 $ weight 8: slice1's 0.69 um resistor, two strings of five
xrp3a4 rp3a_3 rp3a_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.02 m=2 mult=2 $ weight 8: slice1's 0.69 um resistor, two strings of five
xrp3a5 rp3a_4 out vss sky130_fd_pr__res_high_po w=0.69 l=1.02 m=2 mult=2 $ weight 8: slice1's 0.69 um resistor, two strings of five
xrp3b1 rp3 rp3b_1 vss sky130_fd_pr__res_high_po w=1.41 l=0.995 m=1 mult=1 $ weight 8: slice2's 1.41 um resistor, one string of five
xrp3b2 rp3b_1 rp3b_2 vss sky130_fd_pr__res_high_po w=1.41 l=0.995 m=1 mult=1 $ weight 8: slice2's 1.41 um resistor, one string of five
xrp3b3 rp3b_2 rp3b_3 vss sky130_fd_pr__res_high_po w=1.41 l=0.995 m=1 mult=1 $ weight 8: slice2's 1.41 um resistor, one string of five
xrp3b4 rp3b_3 rp3b_4 vss sky130_fd_pr__res_high_po w=1.41 l=0.995 m=1 mult=1 $ weight 8: slice2's 1.41 um resistor, one string of five
xrp3b5 rp3b_4 out vss sky130_fd_pr__res_high_po w=1.41 l=0.995 m=1 mult=1 $ weight 8: slice2's 1.41 um resistor, one string of five
xrp3c1 rp3 rp3c_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.975 m=1 mult=1 $ weight 8: slice4's 2.85 um resistor, one string of five
xrp3c2 rp3c_1 rp3c_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.975 m=1 mult=1 $ weight 8: slice4's 2.85 um resistor, one string of five
xrp3c3 rp3c_2 rp3c_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.975 m=1 mult=1 $ weight 8: slice4's 2.85 um resistor, one string of five
xrp3c4 rp3c_3 rp3c_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.975 m=1 mult=1 $ weight 8: slice4's 2.85 um resistor, one string of five
xrp3c5 rp3c_4 out vss sky130_fd_pr__res_high_po w=2.85 l=0.975 m=1 mult=1 $ weight 8: slice4's 2.85 um resistor, one string of five
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=32.256 l=0.15 nf=8 ad=4.677 as=5.846 pd=34.58 ps=43.22 $ weight 16: code switch, 8 fingers of 4.03 um, 1.6 times slice1's 5
xpdata4 rp4 gate cp4 vdd sky130_fd_pr__pfet_01v8 w=9.12 l=0.15 nf=6 ad=1.322 as=1.763 pd=10.86 ps=14.48 $ weight 16: data switch, 6 fingers of 1.52 um, 6.4 rounded down
xrp4a1 rp4 rp4a_1 vss sky130_fd_pr__res_high_po w=1.41 l=0.92 m=2 mult=2 $ weight 16: slice1's 1.41 um resistor, two strings of five
xrp4a2 rp4a_1 rp4a_2 vss sky130_fd_pr__res_high_po w=1.41 l=0.92 m=2 mult=2 $ weight 16: slice1's 1.41 um resistor, two strings of five
xrp4a3 rp4a_2 rp4a_3 vss sky130_fd_pr__res_high_po w=1.41 l=0.92 m=2 mult=2 $ weight 16: slice1's 1.41 um resistor, two strings of five
xrp4a4 rp4a_3 rp4a_4 vss sky130_fd_pr__res_high_po w=1.41 l=0.92 m=2 mult=2 $ weight 16: slice1's 1.41 um resistor, two strings of five
xrp4a5 rp4a_4 out vss sky130_fd_pr__res_high_po w=1.41 l=0.92 m=2 mult=2 $ weight 16: slice1's 1.41 um resistor, two strings of five
xrp4b1 rp4 rp4b_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.9 m=1 mult=1 $ weight 16: slice2's 2.85 um resistor, one string of five
xrp4b2 rp4b_1 rp4b_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.9 m=1 mult=1 $ weight 16: slice2's 2.85 um resistor, one string of five
xrp4b3 rp4b_2 rp4b_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.9 m=1 mult=1 $ weight 16: slice2's 2.85 um resistor, one string of five
xrp4b4 rp4b_3 rp4b_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.9 m=1 mult=1 $ weight 16: slice2's 2.85 um resistor, one string of five
xrp4b5 rp4b_4 out vss sky130_fd_pr__res_high_po w=2.85 l=0.9 m=1 mult=1 $ weight 16: slice2's 2.85 um resistor, one string of five
xrp4c1 rp4 rp4c_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.895 m=1 mult=1 $ weight 16: slice4's 5.73 um resistor, one string of five
xrp4c2 rp4c_1 rp4c_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.895 m=1 mult=1 $ weight 16: slice4's 5.73 um resistor, one string of five
xrp4c3 rp4c_2 rp4c_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.895 m=1 mult=1 $ weight 16: slice4's 5.73 um resistor, one string of five
xrp4c4 rp4c_3 rp4c_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.895 m=1 mult=1 $ weight 16: slice4's 5.73 um resistor, one string of five
xrp4c5 rp4c_4 out vss sky130_fd_pr__res_high_po w=5.73 l=0.895 m=1 mult=1 $ weight 16: slice4's 5.73 um resistor, one string of five
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=64.512 l=0.15 nf=16 ad=9.354 as=10.52 pd=69.15 ps=77.8 $ weight 32: code switch, 16 fingers of 4.03 um, 1.6 times slice1's 10
xpdata5 rp5 gate cp5 vdd sky130_fd_pr__pfet_01v8 w=20.267 l=0.15 nf=10 ad=2.939 as=3.526 pd=23.17 ps=27.8 $ weight 32: data switch, 10 fingers of 2.03 um, 9.6 rounded up
xrp5a1 rp5 rp5a_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.545 m=2 mult=2 $ weight 32: slice1's 2.85 um resistor, two strings of five
xrp5a2 rp5a_1 rp5a_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.545 m=2 mult=2 $ weight 32: slice1's 2.85 um resistor, two strings of five
xrp5a3 rp5a_2 rp5a_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.545 m=2 mult=2 $ weight 32: slice1's 2.85 um resistor, two strings of five
xrp5a4 rp5a_3 rp5a_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.545 m=2 mult=2 $ weight 32: slice1's 2.85 um resistor, two strings of five
xrp5a5 rp5a_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.545 m=2 mult=2 $ weight 32: slice1's 2.85 um resistor, two strings of five
xrp5b1 rp5 rp5b_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.525 m=3 mult=3 $ weight 32: slice2's and slice4's 5.73 um resistors, three strings of five
xrp5b2 rp5b_1 rp5b_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.525 m=3 mult=3 $ weight 32: slice2's and slice4's 5.73 um resistors, three strings of five
xrp5b3 rp5b_2 rp5b_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.525 m=3 mult=3 $ weight 32: slice2's and slice4's 5.73 um resistors, three strings of five
xrp5b4 rp5b_3 rp5b_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.525 m=3 mult=3 $ weight 32: slice2's and slice4's 5.73 um resistors, three strings of five
xrp5b5 rp5b_4 out vss sky130_fd_pr__res_high_po w=5.73 l=1.525 m=3 mult=3 $ weight 32: slice2's and slice4's 5.73 um resistors, three strings of five
.ends zqcal_pullup

* replica pull-down: a fifth of a unit on the stage's fingers, sized as zqcal_pullup
.subckt zqcal_pulldown pd0 pd1 pd2 pd3 pd4 pd5 gate out vdd vss
xnbase rnbase gate vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ base leg: switch, 3 fingers of 2.5 um, 3.2 rounded down
xrnbasea1 rnbase rnbasea_1 vss sky130_fd_pr__res_high_po w=1.41 l=0.615 m=2 mult=2 $ base leg: slice1's 1.41 um resistor, two strings of five
xrnbasea2 rnbasea_1 rnbasea_2 vss sky130_fd_pr__res_high_po w=1.41 l=0.615 m=2 mult=2 $ base leg: slice1's 1.41 um resistor, two strings of five
xrnbasea3 rnbasea_2 rnbasea_3 vss sky130_fd_pr__res_high_po w=1.41 l=0.615 m=2 mult=2 $ base leg: slice1's 1.41 um resistor, two strings of five
xrnbasea4 rnbasea_3 rnbasea_4 vss sky130_fd_pr__res_high_po w=1.41 l=0.615 m=2 mult=2 $ base leg: slice1's 1.41 um resistor, two strings of five
xrnbasea5 rnbasea_4 out vss sky130_fd_pr__res_high_po w=1.41 l=0.615 m=2 mult=2 $ base leg: slice1's 1.41 um resistor, two strings of five
xrnbaseb1 rnbase rnbaseb_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.59 m=1 mult=1 $ base leg: slice2's 2.85 um resistor, one string of five
xrnbaseb2 rnbaseb_1 rnbaseb_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.59 m=1 mult=1 $ base leg: slice2's 2.85 um resistor, one string of five
xrnbaseb3 rnbaseb_2 rnbaseb_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.59 m=1 mult=1 $ base leg: slice2's 2.85 um resistor, one string of five
xrnbaseb4 rnbaseb_3 rnbaseb_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.59 m=1 mult=1 $ base leg: slice2's 2.85 um resistor, one string of five
xrnbaseb5 rnbaseb_4 out vss sky130_fd_pr__res_high_po w=2.85 l=0.59 m=1 mult=1 $ base leg: slice2's 2.85 um resistor, one string of five
xrnbasec1 rnbase rnbasec_1 vss sky130_fd_pr__res_high_po w=5.73 l=0.575 m=1 mult=1 $ base leg: slice4's 5.73 um resistor, one string of five
xrnbasec2 rnbasec_1 rnbasec_2 vss sky130_fd_pr__res_high_po w=5.73 l=0.575 m=1 mult=1 $ base leg: slice4's 5.73 um resistor, one string of five
xrnbasec3 rnbasec_2 rnbasec_3 vss sky130_fd_pr__res_high_po w=5.73 l=0.575 m=1 mult=1 $ base leg: slice4's 5.73 um resistor, one string of five
xrnbasec4 rnbasec_3 rnbasec_4 vss sky130_fd_pr__res_high_po w=5.73 l=0.575 m=1 mult=1 $ base leg: slice4's 5.73 um resistor, one string of five
xrnbasec5 rnbasec_4 out vss sky130_fd_pr__res_high_po w=5.73 l=0.575 m=1 mult=1 $ base leg: slice4's 5.73 um resistor, one string of five
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ weight 1: code switch, 2 fingers of 0.42 um, 1.6 rounded up
xndata0 rn0 gate cn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ weight 1: data switch, 2 fingers of 0.42 um, 1.6 rounded up
xrn0a1 rn0 rn0a_1 vss sky130_fd_pr__res_high_po w=0.35 l=21.74 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrn0a2 rn0a_1 rn0a_2 vss sky130_fd_pr__res_high_po w=0.35 l=21.74 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrn0a3 rn0a_2 rn0a_3 vss sky130_fd_pr__res_high_po w=0.35 l=21.74 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrn0a4 rn0a_3 rn0a_4 vss sky130_fd_pr__res_high_po w=0.35 l=21.74 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrn0a5 rn0a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=21.74 m=2 mult=2 $ weight 1: slice1's 0.35 um resistor, two strings of five
xrn0b1 rn0 rn0b_1 vss sky130_fd_pr__res_high_po w=0.69 l=22.865 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrn0b2 rn0b_1 rn0b_2 vss sky130_fd_pr__res_high_po w=0.69 l=22.865 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrn0b3 rn0b_2 rn0b_3 vss sky130_fd_pr__res_high_po w=0.69 l=22.865 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrn0b4 rn0b_3 rn0b_4 vss sky130_fd_pr__res_high_po w=0.69 l=22.865 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrn0b5 rn0b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=22.865 m=1 mult=1 $ weight 1: slice2's 0.69 um resistor, one string of five
xrn0c1 rn0 rn0c_1 vss sky130_fd_pr__res_high_po w=1.41 l=23.305 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrn0c2 rn0c_1 rn0c_2 vss sky130_fd_pr__res_high_po w=1.41 l=23.305 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrn0c3 rn0c_2 rn0c_3 vss sky130_fd_pr__res_high_po w=1.41 l=23.305 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrn0c4 rn0c_3 rn0c_4 vss sky130_fd_pr__res_high_po w=1.41 l=23.305 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xrn0c5 rn0c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=23.305 m=1 mult=1 $ weight 1: slice4's 1.41 um resistor, one string of five
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 nf=2 ad=0.1914 as=0.3828 pd=1.9 ps=3.8 $ weight 2: code switch, 2 fingers of 0.66 um, 1.6 rounded up
xndata1 rn1 gate cn1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ weight 2: data switch, 2 fingers of 0.6 um, 1.6 rounded up
xrn1a1 rn1 rn1a_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.565 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrn1a2 rn1a_1 rn1a_2 vss sky130_fd_pr__res_high_po w=0.35 l=9.565 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrn1a3 rn1a_2 rn1a_3 vss sky130_fd_pr__res_high_po w=0.35 l=9.565 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrn1a4 rn1a_3 rn1a_4 vss sky130_fd_pr__res_high_po w=0.35 l=9.565 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrn1a5 rn1a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=9.565 m=2 mult=2 $ weight 2: slice1's 0.35 um resistor, two strings of five
xrn1b1 rn1 rn1b_1 vss sky130_fd_pr__res_high_po w=0.69 l=10 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrn1b2 rn1b_1 rn1b_2 vss sky130_fd_pr__res_high_po w=0.69 l=10 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrn1b3 rn1b_2 rn1b_3 vss sky130_fd_pr__res_high_po w=0.69 l=10 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrn1b4 rn1b_3 rn1b_4 vss sky130_fd_pr__res_high_po w=0.69 l=10 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrn1b5 rn1b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=10 m=1 mult=1 $ weight 2: slice2's 0.69 um resistor, one string of five
xrn1c1 rn1 rn1c_1 vss sky130_fd_pr__res_high_po w=1.41 l=10.16 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrn1c2 rn1c_1 rn1c_2 vss sky130_fd_pr__res_high_po w=1.41 l=10.16 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrn1c3 rn1c_2 rn1c_3 vss sky130_fd_pr__res_high_po w=1.41 l=10.16 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrn1c4 rn1c_3 rn1c_4 vss sky130_fd_pr__res_high_po w=1.41 l=10.16 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xrn1c5 rn1c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=10.16 m=1 mult=1 $ weight 2: slice4's 1.41 um resistor, one string of five
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=2 ad=0.3828 as=0.7656 pd=3.22 ps=6.44 $ weight 4: code switch, 2 fingers of 1.32 um, 1.6 rounded up
xndata2 rn2 gate cn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ weight 4: data switch, 2 fingers of 0.84 um, 1.6 rounded up
xrn2a1 rn2 rn2a_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.165 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrn2a2 rn2a_1 rn2a_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.165 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrn2a3 rn2a_2 rn2a_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.165 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrn2a4 rn2a_3 rn2a_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.165 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrn2a5 rn2a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=4.165 m=2 mult=2 $ weight 4: slice1's 0.35 um resistor, two strings of five
xrn2b1 rn2 rn2b_1 vss sky130_fd_pr__res_high_po w=0.69 l=4.295 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrn2b2 rn2b_1 rn2b_2 vss sky130_fd_pr__res_high_po w=0.69 l=4.295 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrn2b3 rn2b_2 rn2b_3 vss sky130_fd_pr__res_high_po w=0.69 l=4.295 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrn2b4 rn2b_3 rn2b_4 vss sky130_fd_pr__res_high_po w=0.69 l=4.295 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrn2b5 rn2b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=4.295 m=1 mult=1 $ weight 4: slice2's 0.69 um resistor, one string of five
xrn2c1 rn2 rn2c_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.315 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrn2c2 rn2c_1 rn2c_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.315 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrn2c3 rn2c_2 rn2c_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.315 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrn2c4 rn2c_3 rn2c_4 vss sky130_fd_pr__res_high_po w=1.41 l=4.315 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xrn2c5 rn2c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=4.315 m=1 mult=1 $ weight 4: slice4's 1.41 um resistor, one string of five
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=5.28 l=0.15 nf=2 ad=0.7656 as=1.531 pd=5.86 ps=11.72 $ weight 8: code switch, 2 fingers of 2.64 um, 1.6 rounded up
xndata3 rn3 gate cn3 vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 nf=2 ad=0.4176 as=0.8352 pd=3.46 ps=6.92 $ weight 8: data switch, 2 fingers of 1.44 um, 1.6 rounded up
xrn3a1 rn3 rn3a_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.555 m=2 mult=2 $ weight 8: slice1's 0.35 um resistor, two strings of five
xrn3a2 rn3a_1 rn3a_2 vss sky130_fd_pr__res_high_po w=0.35 l=1.555 m=2 mult=2 $ weight 8: slice1's 0.35 um resistor, two strings of five
xrn3a3 rn3a_2 rn3a_3 vss sky130_fd_pr__res_high_po w=0.35 l=1.555 m=2 mult=2 $ weight 8: slice1's 0.35 um resistor, two strings of five
xrn3a4 rn3a_3 rn3a_4 vss sky130_fd_pr__res_high_po w=0.35 l=1.555 m=2 mult=2 $ weight 8: slice1's 0.35 um resistor, two strings of five
xrn3a5 rn3a_4 out vss sky130_fd_pr__res_high_po w=0.35 l=1.555 m=2 mult=2 $ weight 8: slice1's 0.35 um resistor, two strings of five
xrn3b1 rn3 rn3b_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.535 m=1 mult=1 $ weight 8: slice2's 0.69 um resistor, one string of five
xrn3b2 rn3b_1 rn3b_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.535 m=1 mult=1 $ weight 8: slice2's 0.69 um resistor, one string of five
xrn3b3 rn3b_2 rn3b_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.535 m=1 mult=1 $ weight 8: slice2's 0.69 um resistor, one string of five
xrn3b4 rn3b_3 rn3b_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.535 m=1 mult=1 $ weight 8: slice2's 0.69 um resistor, one string of five
xrn3b5 rn3b_4 out vss sky130_fd_pr__res_high_po w=0.69 l=1.535 m=1 mult=1 $ weight 8: slice2's 0.69 um resistor, one string of five
xrn3c1 rn3 rn3c_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.49 m=1 mult=1 $ weight 8: slice4's 1.41 um resistor, one string of five
xrn3c2 rn3c_1 rn3c_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.49 m=1 mult=1 $ weight 8: slice4's 1.41 um resistor, one string of five
xrn3c3 rn3c_2 rn3c_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.49 m=1 mult=1 $ weight 8: slice4's 1.41 um resistor, one string of five
xrn3c4 rn3c_3 rn3c_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.49 m=1 mult=1 $ weight 8: slice4's 1.41 um resistor, one string of five
xrn3c5 rn3c_4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.49 m=1 mult=1 $ weight 8: slice4's 1.41 um resistor, one string of five
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=7.92 l=0.15 nf=3 ad=1.531 as=1.531 pd=11.72 ps=11.72 $ weight 16: code switch, 3 fingers of 2.64 um, 3.2 rounded down
xndata4 rn4 gate cn4 vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=2 ad=0.8352 as=1.67 pd=6.34 ps=12.68 $ weight 16: data switch, 2 fingers of 2.88 um, 1.6 rounded up
xrn4a1 rn4 rn4a_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.425 m=2 mult=2 $ weight 16: slice1's 0.69 um resistor, two strings of five
xrn4a2 rn4a_1 rn4a_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.425 m=2 mult=2 $ weight 16: slice1's 0.69 um resistor, two strings of five
xrn4a3 rn4a_2 rn4a_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.425 m=2 mult=2 $ weight 16: slice1's 0.69 um resistor, two strings of five
xrn4a4 rn4a_3 rn4a_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.425 m=2 mult=2 $ weight 16: slice1's 0.69 um resistor, two strings of five
xrn4a5 rn4a_4 out vss sky130_fd_pr__res_high_po w=0.69 l=1.425 m=2 mult=2 $ weight 16: slice1's 0.69 um resistor, two strings of five
xrn4b1 rn4 rn4b_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.385 m=1 mult=1 $ weight 16: slice2's 1.41 um resistor, one string of five
xrn4b2 rn4b_1 rn4b_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.385 m=1 mult=1 $ weight 16: slice2's 1.41 um resistor, one string of five
xrn4b3 rn4b_2 rn4b_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.385 m=1 mult=1 $ weight 16: slice2's 1.41 um resistor, one string of five
xrn4b4 rn4b_3 rn4b_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.385 m=1 mult=1 $ weight 16: slice2's 1.41 um resistor, one string of five
xrn4b5 rn4b_4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.385 m=1 mult=1 $ weight 16: slice2's 1.41 um resistor, one string of five
xrn4c1 rn4 rn4c_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.36 m=1 mult=1 $ weight 16: slice4's 2.85 um resistor, one string of five
xrn4c2 rn4c_1 rn4c_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.36 m=1 mult=1 $ weight 16: slice4's 2.85 um resistor, one string of five
xrn4c3 rn4c_2 rn4c_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.36 m=1 mult=1 $ weight 16: slice4's 2.85 um resistor, one string of five
xrn4c4 rn4c_3 rn4c_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.36 m=1 mult=1 $ weight 16: slice4's 2.85 um resistor, one string of five
xrn4c5 rn4c_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.36 m=1 mult=1 $ weight 16: slice4's 2.85 um resistor, one string of five
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=15.84 l=0.15 nf=6 ad=2.297 as=3.062 pd=17.58 ps=23.44 $ weight 32: code switch, 6 fingers of 2.64 um, 6.4 rounded down
xndata5 rn5 gate cn5 vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.15 nf=3 ad=1.67 as=1.67 pd=12.68 ps=12.68 $ weight 32: data switch, 3 fingers of 2.88 um, 3.2 rounded down
xrn5a1 rn5 rn5a_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.165 m=2 mult=2 $ weight 32: slice1's 1.41 um resistor, two strings of five
xrn5a2 rn5a_1 rn5a_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.165 m=2 mult=2 $ weight 32: slice1's 1.41 um resistor, two strings of five
xrn5a3 rn5a_2 rn5a_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.165 m=2 mult=2 $ weight 32: slice1's 1.41 um resistor, two strings of five
xrn5a4 rn5a_3 rn5a_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.165 m=2 mult=2 $ weight 32: slice1's 1.41 um resistor, two strings of five
xrn5a5 rn5a_4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.165 m=2 mult=2 $ weight 32: slice1's 1.41 um resistor, two strings of five
xrn5b1 rn5 rn5b_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.14 m=1 mult=1 $ weight 32: slice2's 2.85 um resistor, one string of five
xrn5b2 rn5b_1 rn5b_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.14 m=1 mult=1 $ weight 32: slice2's 2.85 um resistor, one string of five
xrn5b3 rn5b_2 rn5b_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.14 m=1 mult=1 $ weight 32: slice2's 2.85 um resistor, one string of five
xrn5b4 rn5b_3 rn5b_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.14 m=1 mult=1 $ weight 32: slice2's 2.85 um resistor, one string of five
xrn5b5 rn5b_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.14 m=1 mult=1 $ weight 32: slice2's 2.85 um resistor, one string of five
xrn5c1 rn5 rn5c_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.13 m=1 mult=1 $ weight 32: slice4's 5.73 um resistor, one string of five
xrn5c2 rn5c_1 rn5c_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.13 m=1 mult=1 $ weight 32: slice4's 5.73 um resistor, one string of five
xrn5c3 rn5c_2 rn5c_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.13 m=1 mult=1 $ weight 32: slice4's 5.73 um resistor, one string of five
xrn5c4 rn5c_3 rn5c_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.13 m=1 mult=1 $ weight 32: slice4's 5.73 um resistor, one string of five
xrn5c5 rn5c_4 out vss sky130_fd_pr__res_high_po w=5.73 l=1.13 m=1 mult=1 $ weight 32: slice4's 5.73 um resistor, one string of five
.ends zqcal_pulldown

* helpers
.subckt zqcal_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for static code and control nets
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
.ends zqcal_inv

.subckt zqcal_inv_clock in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 24 um slicer tail and its reset devices, about 50 fF, in under 100 ps
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice the NMOS
.ends zqcal_inv_clock
