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

* replica pull-up: one fifth of a unit, device for device
.subckt zqcal_pullup pub0 pub1 pub2 pub3 pub4 pub5 gate out vdd vss
xpbase rpbase gate vdd vdd sky130_fd_pr__pfet_01v8 w=21.12 l=0.15 nf=13 ad=3.298 as=3.298 pd=26.805 ps=26.805 $ base leg: switch of 1.6 slices, a fifth of the unit's
xrpbasea rpbase rpbase_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.185 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrpbaseb rpbase_1 rpbase_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.185 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrpbasec rpbase_2 rpbase_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.185 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrpbased rpbase_3 rpbase_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.185 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrpbasee rpbase_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.185 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.016 l=0.15 nf=2 ad=0.2923 as=0.5846 pd=2.596 ps=5.192 $ weight 1: code switch of 1.6 slices, a fifth of the unit's
xpdata0 rp0 gate cp0 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ weight 1: data switch, held on of 1.6 slices, a fifth of the unit's
xrp0a rp0 rp0_1 vss sky130_fd_pr__res_high_po w=0.35 l=18.42 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp0b rp0_1 rp0_2 vss sky130_fd_pr__res_high_po w=0.35 l=18.42 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp0c rp0_2 rp0_3 vss sky130_fd_pr__res_high_po w=0.35 l=18.42 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp0d rp0_3 rp0_4 vss sky130_fd_pr__res_high_po w=0.35 l=18.42 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp0e rp0_4 out vss sky130_fd_pr__res_high_po w=0.35 l=18.42 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.032 l=0.15 nf=3 ad=0.7795 as=0.7795 pd=6.536 ps=6.536 $ weight 2: code switch of 1.6 slices, a fifth of the unit's
xpdata1 rp1 gate cp1 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36 $ weight 2: data switch, held on of 1.6 slices, a fifth of the unit's
xrp1a rp1 rp1_1 vss sky130_fd_pr__res_high_po w=0.35 l=5.79 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp1b rp1_1 rp1_2 vss sky130_fd_pr__res_high_po w=0.35 l=5.79 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp1c rp1_2 rp1_3 vss sky130_fd_pr__res_high_po w=0.35 l=5.79 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp1d rp1_3 rp1_4 vss sky130_fd_pr__res_high_po w=0.35 l=5.79 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp1e rp1_4 out vss sky130_fd_pr__res_high_po w=0.35 l=5.79 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.064 l=0.15 nf=6 ad=1.1693 as=1.559 pd=9.804 ps=13.072 $ weight 4: code switch of 1.6 slices, a fifth of the unit's
xpdata2 rp2 gate cp2 vdd sky130_fd_pr__pfet_01v8 w=2.432 l=0.15 nf=2 ad=0.3526 as=0.7053 pd=3.012 ps=6.024 $ weight 4: data switch, held on of 1.6 slices, a fifth of the unit's
xrp2a rp2 rp2_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.365 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp2b rp2_1 rp2_2 vss sky130_fd_pr__res_high_po w=0.35 l=1.365 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp2c rp2_2 rp2_3 vss sky130_fd_pr__res_high_po w=0.35 l=1.365 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp2d rp2_3 rp2_4 vss sky130_fd_pr__res_high_po w=0.35 l=1.365 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp2e rp2_4 out vss sky130_fd_pr__res_high_po w=0.35 l=1.365 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=16.128 l=0.15 nf=10 ad=2.3386 as=2.8063 pd=19.028 ps=22.834 $ weight 8: code switch of 1.6 slices, a fifth of the unit's
xpdata3 rp3 gate cp3 vdd sky130_fd_pr__pfet_01v8 w=4.864 l=0.15 nf=3 ad=0.9404 as=0.9404 pd=7.645 ps=7.645 $ weight 8: data switch, held on of 1.6 slices, a fifth of the unit's
xrp3a rp3 rp3_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.37 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp3b rp3_1 rp3_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.37 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp3c rp3_2 rp3_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.37 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp3d rp3_3 rp3_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.37 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp3e rp3_4 out vss sky130_fd_pr__res_high_po w=0.69 l=1.37 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=32.256 l=0.15 nf=19 ad=4.9233 as=4.9233 pd=39.754 ps=39.754 $ weight 16: code switch of 1.6 slices, a fifth of the unit's
xpdata4 rp4 gate cp4 vdd sky130_fd_pr__pfet_01v8 w=9.728 l=0.15 nf=6 ad=1.4106 as=1.8807 pd=11.468 ps=15.291 $ weight 16: data switch, held on of 1.6 slices, a fifth of the unit's
xrp4a rp4 rp4_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.34 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp4b rp4_1 rp4_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.34 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp4c rp4_2 rp4_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.34 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp4d rp4_3 rp4_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.34 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp4e rp4_4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.34 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=64.512 l=0.15 nf=35 ad=9.6215 as=9.6215 pd=76.795 ps=76.795 $ weight 32: code switch of 1.6 slices, a fifth of the unit's
xpdata5 rp5 gate cp5 vdd sky130_fd_pr__pfet_01v8 w=19.456 l=0.15 nf=13 ad=3.0381 as=3.0381 pd=25.013 ps=25.013 $ weight 32: data switch, held on of 1.6 slices, a fifth of the unit's
xrp5a rp5 rp5_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.32 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp5b rp5_1 rp5_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.32 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp5c rp5_2 rp5_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.32 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp5d rp5_3 rp5_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.32 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrp5e rp5_4 out vss sky130_fd_pr__res_high_po w=2.85 l=1.32 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
.ends zqcal_pullup

* replica pull-down: one fifth of a unit, device for device
.subckt zqcal_pulldown pd0 pd1 pd2 pd3 pd4 pd5 gate out vdd vss
xnbase rnbase gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=6 ad=1.16 as=1.5467 pd=9.74 ps=12.987 $ base leg: switch of 1.6 slices, a fifth of the unit's
xrnbasea rnbase rnbase_1 vss sky130_fd_pr__res_high_po w=1.41 l=0.695 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrnbaseb rnbase_1 rnbase_2 vss sky130_fd_pr__res_high_po w=1.41 l=0.695 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrnbasec rnbase_2 rnbase_3 vss sky130_fd_pr__res_high_po w=1.41 l=0.695 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrnbased rnbase_3 rnbase_4 vss sky130_fd_pr__res_high_po w=1.41 l=0.695 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrnbasee rnbase_4 out vss sky130_fd_pr__res_high_po w=1.41 l=0.695 m=8 mult=8 $ base leg: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.672 l=0.15 nf=1 ad=0.1949 as=0.1949 pd=1.924 ps=1.924 $ weight 1: code switch of 1.6 slices, a fifth of the unit's
xndata0 rn0 gate cn0 vss sky130_fd_pr__nfet_01v8 w=0.672 l=0.15 nf=1 ad=0.1949 as=0.1949 pd=1.924 ps=1.924 $ weight 1: data switch, held on of 1.6 slices, a fifth of the unit's
xrn0a rn0 rn0_1 vss sky130_fd_pr__res_high_po w=0.35 l=20.64 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn0b rn0_1 rn0_2 vss sky130_fd_pr__res_high_po w=0.35 l=20.64 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn0c rn0_2 rn0_3 vss sky130_fd_pr__res_high_po w=0.35 l=20.64 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn0d rn0_3 rn0_4 vss sky130_fd_pr__res_high_po w=0.35 l=20.64 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn0e rn0_4 out vss sky130_fd_pr__res_high_po w=0.35 l=20.64 m=8 mult=8 $ weight 1: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=1.056 l=0.15 nf=2 ad=0.1531 as=0.3062 pd=1.636 ps=3.272 $ weight 2: code switch of 1.6 slices, a fifth of the unit's
xndata1 rn1 gate cn1 vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 nf=2 ad=0.1392 as=0.2784 pd=1.54 ps=3.08 $ weight 2: data switch, held on of 1.6 slices, a fifth of the unit's
xrn1a rn1 rn1_1 vss sky130_fd_pr__res_high_po w=0.35 l=8.805 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn1b rn1_1 rn1_2 vss sky130_fd_pr__res_high_po w=0.35 l=8.805 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn1c rn1_2 rn1_3 vss sky130_fd_pr__res_high_po w=0.35 l=8.805 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn1d rn1_3 rn1_4 vss sky130_fd_pr__res_high_po w=0.35 l=8.805 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn1e rn1_4 out vss sky130_fd_pr__res_high_po w=0.35 l=8.805 m=8 mult=8 $ weight 2: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=2.112 l=0.15 nf=2 ad=0.3062 as=0.6125 pd=2.692 ps=5.384 $ weight 4: code switch of 1.6 slices, a fifth of the unit's
xndata2 rn2 gate cn2 vss sky130_fd_pr__nfet_01v8 w=1.344 l=0.15 nf=2 ad=0.1949 as=0.3898 pd=1.924 ps=3.848 $ weight 4: data switch, held on of 1.6 slices, a fifth of the unit's
xrn2a rn2 rn2_1 vss sky130_fd_pr__res_high_po w=0.35 l=3.72 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn2b rn2_1 rn2_2 vss sky130_fd_pr__res_high_po w=0.35 l=3.72 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn2c rn2_2 rn2_3 vss sky130_fd_pr__res_high_po w=0.35 l=3.72 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn2d rn2_3 rn2_4 vss sky130_fd_pr__res_high_po w=0.35 l=3.72 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn2e rn2_4 out vss sky130_fd_pr__res_high_po w=0.35 l=3.72 m=8 mult=8 $ weight 4: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=4.224 l=0.15 nf=3 ad=0.8166 as=0.8166 pd=6.792 ps=6.792 $ weight 8: code switch of 1.6 slices, a fifth of the unit's
xndata3 rn3 gate cn3 vss sky130_fd_pr__nfet_01v8 w=2.304 l=0.15 nf=2 ad=0.3341 as=0.6682 pd=2.884 ps=5.768 $ weight 8: data switch, held on of 1.6 slices, a fifth of the unit's
xrn3a rn3 rn3_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.305 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn3b rn3_1 rn3_2 vss sky130_fd_pr__res_high_po w=0.35 l=1.305 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn3c rn3_2 rn3_3 vss sky130_fd_pr__res_high_po w=0.35 l=1.305 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn3d rn3_3 rn3_4 vss sky130_fd_pr__res_high_po w=0.35 l=1.305 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn3e rn3_4 out vss sky130_fd_pr__res_high_po w=0.35 l=1.305 m=8 mult=8 $ weight 8: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=8.448 l=0.15 nf=6 ad=1.225 as=1.6333 pd=10.188 ps=13.584 $ weight 16: code switch of 1.6 slices, a fifth of the unit's
xndata4 rn4 gate cn4 vss sky130_fd_pr__nfet_01v8 w=4.608 l=0.15 nf=3 ad=0.8909 as=0.8909 pd=7.304 ps=7.304 $ weight 16: data switch, held on of 1.6 slices, a fifth of the unit's
xrn4a rn4 rn4_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.285 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn4b rn4_1 rn4_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.285 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn4c rn4_2 rn4_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.285 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn4d rn4_3 rn4_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.285 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn4e rn4_4 out vss sky130_fd_pr__res_high_po w=0.69 l=1.285 m=8 mult=8 $ weight 16: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=16.896 l=0.15 nf=10 ad=2.4499 as=2.9399 pd=19.796 ps=23.755 $ weight 32: code switch of 1.6 slices, a fifth of the unit's
xndata5 rn5 gate cn5 vss sky130_fd_pr__nfet_01v8 w=9.216 l=0.15 nf=6 ad=1.3363 as=1.7818 pd=10.956 ps=14.608 $ weight 32: data switch, held on of 1.6 slices, a fifth of the unit's
xrn5a rn5 rn5_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.255 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn5b rn5_1 rn5_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.255 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn5c rn5_2 rn5_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.255 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn5d rn5_3 rn5_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.255 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
xrn5e rn5_4 out vss sky130_fd_pr__res_high_po w=1.41 l=1.255 m=8 mult=8 $ weight 32: slice resistor in 8 strings of 5, a fifth of the unit's conductance with the same heads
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
