* DQ output stage

.subckt drvout gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3
+ gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3
+ gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3
+ gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5
+ pad vdd vss

* unit 0
xu0s0 gp0_0 gn0_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 0, 1 slice
xu0s1 gp0_1 gn0_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 1, 1 slice
xu0s2 gp0_2 gn0_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=2 $ segment 2, 2 slices
xu0s3 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=4 $ segment 3, 4 slices

* unit 1
xu1s0 gp1_0 gn1_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 0, 1 slice
xu1s1 gp1_1 gn1_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 1, 1 slice
xu1s2 gp1_2 gn1_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=2 $ segment 2, 2 slices
xu1s3 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=4 $ segment 3, 4 slices

* unit 2
xu2s0 gp2_0 gn2_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 0, 1 slice
xu2s1 gp2_1 gn2_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 1, 1 slice
xu2s2 gp2_2 gn2_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=2 $ segment 2, 2 slices
xu2s3 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=4 $ segment 3, 4 slices

* unit 3
xu3s0 gp3_0 gn3_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 0, 1 slice
xu3s1 gp3_1 gn3_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=1 $ segment 1, 1 slice
xu3s2 gp3_2 gn3_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=2 $ segment 2, 2 slices
xu3s3 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice slices=4 $ segment 3, 4 slices

* pad net
cw_pad pad vss 40f $ wire estimate, strap from four units to the pad
.ends drvout

* one slice, or identical slices in parallel
.subckt drvout_slice gp gn pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss slices=1
* pull-up legs
xpbase rpbase gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 m={slices} mult={slices} $ 2/3 of the 622 ohm base leg, pfet 4.4 kohm um at 0.45 V (switch_ron table)
xrpbase rpbase pad vss sky130_fd_pr__res_high_po w=5.73 l=2.242 m={slices} mult={slices} $ rest of the base leg, tuned on the kit model at tt
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={slices} mult={slices} $ weight 1: 0.84 um per step, a fifth of the leg
xpdata0 rp0 gp cp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={slices} mult={slices} $ weight 1: 0.42 um per step, two fifths of the leg
xrp0 rp0 pad vss sky130_fd_pr__res_high_po w=0.35 l=6.823 m={slices} mult={slices} $ weight 1: 26112 ohm leg at tt, length tuned on the kit model
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={slices} mult={slices} $ weight 2: 0.84 um per step, a fifth of the leg
xpdata1 rp1 gp cp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={slices} mult={slices} $ weight 2: 0.42 um per step, two fifths of the leg
xrp1 rp1 pad vss sky130_fd_pr__res_high_po w=0.35 l=3.136 m={slices} mult={slices} $ weight 2: 13056 ohm leg at tt, length tuned on the kit model
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 m={slices} mult={slices} $ weight 4: 0.84 um per step, a fifth of the leg
xpdata2 rp2 gp cp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={slices} mult={slices} $ weight 4: 0.42 um per step, two fifths of the leg
xrp2 rp2 pad vss sky130_fd_pr__res_high_po w=0.35 l=1.118 m={slices} mult={slices} $ weight 4: 6528 ohm leg at tt, length tuned on the kit model
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 m={slices} mult={slices} $ weight 8: 0.84 um per step, a fifth of the leg
xpdata3 rp3 gp cp3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 m={slices} mult={slices} $ weight 8: 0.42 um per step, two fifths of the leg
xrp3 rp3 pad vss sky130_fd_pr__res_high_po w=0.69 l=1.087 m={slices} mult={slices} $ weight 8: 3264 ohm leg at tt, length tuned on the kit model
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7 m={slices} mult={slices} $ weight 16: 0.84 um per step, a fifth of the leg
xpdata4 rp4 gp cp4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 m={slices} mult={slices} $ weight 16: 0.42 um per step, two fifths of the leg
xrp4 rp4 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.059 m={slices} mult={slices} $ weight 16: 1632 ohm leg at tt, length tuned on the kit model
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=14 ad=3.898 as=4.454 pd=30.94 ps=35.36 m={slices} mult={slices} $ weight 32: 0.84 um per step, a fifth of the leg
xpdata5 rp5 gp cp5 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7 m={slices} mult={slices} $ weight 32: 0.42 um per step, two fifths of the leg
xrp5 rp5 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.044 m={slices} mult={slices} $ weight 32: 816 ohm leg at tt, length tuned on the kit model

* pull-down legs
xnbase rnbase gn vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=2 ad=0.5655 as=1.131 pd=4.48 ps=8.96 m={slices} mult={slices} $ half of the 622 ohm base leg, nfet 1.2 kohm um at 0.45 V (switch_ron table)
xrnbase rnbase pad vss sky130_fd_pr__res_high_po w=2.85 l=1.647 m={slices} mult={slices} $ rest of the base leg, tuned on the kit model at tt
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={slices} mult={slices} $ weight 1: 0.21 um per step, held at the minimum width
xndata0 rn0 gn cn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={slices} mult={slices} $ weight 1: 0.14 um per step, held at the minimum width
xrn0 rn0 pad vss sky130_fd_pr__res_high_po w=0.35 l=20.235 m={slices} mult={slices} $ weight 1: 26112 ohm leg at tt, length tuned on the kit model
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={slices} mult={slices} $ weight 2: 0.21 um per step, held at the minimum width
xndata1 rn1 gn cn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={slices} mult={slices} $ weight 2: 0.14 um per step, held at the minimum width
xrn1 rn1 pad vss sky130_fd_pr__res_high_po w=0.35 l=6.332 m={slices} mult={slices} $ weight 2: 13056 ohm leg at tt, length tuned on the kit model
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={slices} mult={slices} $ weight 4: 0.21 um per step
xndata2 rn2 gn cn2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 m={slices} mult={slices} $ weight 4: 0.14 um per step, held at the minimum width
xrn2 rn2 pad vss sky130_fd_pr__res_high_po w=0.35 l=1.671 m={slices} mult={slices} $ weight 4: 6528 ohm leg at tt, length tuned on the kit model
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={slices} mult={slices} $ weight 8: 0.21 um per step
xndata3 rn3 gn cn3 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 m={slices} mult={slices} $ weight 8: 0.14 um per step
xrn3 rn3 pad vss sky130_fd_pr__res_high_po w=0.69 l=2.491 m={slices} mult={slices} $ weight 8: 3264 ohm leg at tt, length tuned on the kit model
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 m={slices} mult={slices} $ weight 16: 0.21 um per step
xndata4 rn4 gn cn4 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 nf=2 ad=0.3248 as=0.6496 pd=2.82 ps=5.64 m={slices} mult={slices} $ weight 16: 0.14 um per step
xrn4 rn4 pad vss sky130_fd_pr__res_high_po w=1.41 l=2.481 m={slices} mult={slices} $ weight 16: 1632 ohm leg at tt, length tuned on the kit model
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82 m={slices} mult={slices} $ weight 32: 0.21 um per step
xndata5 rn5 gn cn5 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 nf=4 ad=0.6496 as=0.9744 pd=5.64 ps=8.46 m={slices} mult={slices} $ weight 32: 0.14 um per step
xrn5 rn5 pad vss sky130_fd_pr__res_high_po w=2.85 l=2.538 m={slices} mult={slices} $ weight 32: 816 ohm leg at tt, length tuned on the kit model


* gate wires
cw_gp gp vss 5f m={slices} $ wire estimate per slice
cw_gn gn vss 5f m={slices} $ wire estimate per slice
.ends drvout_slice
