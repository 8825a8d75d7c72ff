* DQ output stage

.subckt drvout gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3
+ gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3
+ gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3
+ gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5
+ pad vdd vss

* unit 0
xu0s0 gp0_0 gn0_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0, 1 slice
xu0s1 gp0_1 gn0_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1, 1 slice
xu0s2_0 gp0_2 gn0_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 1 of 2
xu0s2_1 gp0_2 gn0_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 2 of 2
xu0s3_0 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 1 of 4
xu0s3_1 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 2 of 4
xu0s3_2 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 3 of 4
xu0s3_3 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 4 of 4

* unit 1
xu1s0 gp1_0 gn1_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0, 1 slice
xu1s1 gp1_1 gn1_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1, 1 slice
xu1s2_0 gp1_2 gn1_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 1 of 2
xu1s2_1 gp1_2 gn1_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 2 of 2
xu1s3_0 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 1 of 4
xu1s3_1 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 2 of 4
xu1s3_2 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 3 of 4
xu1s3_3 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 4 of 4

* unit 2
xu2s0 gp2_0 gn2_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0, 1 slice
xu2s1 gp2_1 gn2_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1, 1 slice
xu2s2_0 gp2_2 gn2_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 1 of 2
xu2s2_1 gp2_2 gn2_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 2 of 2
xu2s3_0 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 1 of 4
xu2s3_1 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 2 of 4
xu2s3_2 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 3 of 4
xu2s3_3 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 4 of 4

* unit 3
xu3s0 gp3_0 gn3_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0, 1 slice
xu3s1 gp3_1 gn3_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1, 1 slice
xu3s2_0 gp3_2 gn3_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 1 of 2
xu3s2_1 gp3_2 gn3_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 2, slice 2 of 2
xu3s3_0 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 1 of 4
xu3s3_1 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 2 of 4
xu3s3_2 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 3 of 4
xu3s3_3 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 3, slice 4 of 4

.ends drvout

* one slice
.subckt drvout_slice1 gp gn pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
* pull-up legs
* Base and data fingers stay under 3 um, in the model bin of the small legs, so that every leg
* moves alike over the corners; the code fingers are wider because they carry only 15 % of a leg.
xpbase rpbase gp vdd vdd sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 nf=6 ad=1.914 as=2.552 pd=14.94 ps=19.92 $ 13.2 um: about half of the 637 ohm base leg of weight 41 at VDD/2 (switch_ron table, pfet)
xrpbase rpbase pad vss sky130_fd_pr__res_high_po w=2.85 l=1.185 $ rest of the base leg, length set on the kit model at tt
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weight 1: 1.26 um a step, about 15 % of the leg
xpdata0 rp0 gp cp0 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 1: 1 um, wider than its share, because a 0.42 um PMOS leg gains 6 % on the wide legs at ff
xrp0 rp0 pad vss sky130_fd_pr__res_high_po w=0.35 l=18.42 $ weight 1: 0.985 of a step at tt, so the first code step stays under 2.5 % at ss and ff
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ weight 2: 1.26 um a step, about 15 % of the leg
xpdata1 rp1 gp cp1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 2: 1 um, wider than its share, for the same tracking as weight 1
xrp1 rp1 pad vss sky130_fd_pr__res_high_po w=0.35 l=5.79 $ weight 2: 13056 ohm leg at tt, length set on the kit model
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ weight 4: 1.26 um a step, about 15 % of the leg
xpdata2 rp2 gp cp2 vdd sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 nf=1 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 $ weight 4: 0.38 um a step, about half the leg
xrp2 rp2 pad vss sky130_fd_pr__res_high_po w=0.35 l=1.365 $ weight 4: 6528 ohm leg at tt, length set on the kit model
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=3 ad=1.949 as=1.949 pd=14.6 ps=14.6 $ weight 8: 1.26 um a step, about 15 % of the leg
xpdata3 rp3 gp cp3 vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 nf=2 ad=0.4408 as=0.8816 pd=3.62 ps=7.24 $ weight 8: 0.38 um a step, about half the leg
xrp3 rp3 pad vss sky130_fd_pr__res_high_po w=0.69 l=1.37 $ weight 8: 3264 ohm leg at tt, length set on the kit model
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=5 ad=3.508 as=3.508 pd=25.93 ps=25.93 $ weight 16: 1.26 um a step, about 15 % of the leg
xpdata4 rp4 gp cp4 vdd sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.322 pd=7.24 ps=10.86 $ weight 16: 0.38 um a step, about half the leg
xrp4 rp4 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.34 $ weight 16: 1632 ohm leg at tt, length set on the kit model
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 nf=10 ad=5.846 as=7.016 pd=43.22 ps=51.86 $ weight 32: 1.26 um a step, about 15 % of the leg
xpdata5 rp5 gp cp5 vdd sky130_fd_pr__pfet_01v8 w=12.16 l=0.15 nf=6 ad=1.763 as=2.351 pd=13.9 ps=18.53 $ weight 32: 0.38 um a step, about half the leg
xrp5 rp5 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.32 $ weight 32: 816 ohm leg at tt, length set on the kit model

* pull-down legs
xnbase rnbase gn vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 5 um: about 30 % of the base leg, as in the code legs, so base and code legs track over the corners
xrnbase rnbase pad vss sky130_fd_pr__res_high_po w=1.41 l=0.695 $ rest of the base leg, length set on the kit model at tt
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weight 1: 0.33 um a step, held at the minimum width
xndata0 rn0 gn cn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weight 1: 0.18 um a step, about 15 % of the leg, held at the minimum width
xrn0 rn0 pad vss sky130_fd_pr__res_high_po w=0.35 l=20.64 $ weight 1: 0.985 of a step at tt, high_po because xhigh_po admits a false operating point with the pad below ground
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 nf=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ weight 2: 0.33 um a step
xndata1 rn1 gn cn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weight 2: 0.6 um, wider than its share, because a narrower NMOS leg loses 4 % on the wide legs at ss
xrn1 rn1 pad vss sky130_fd_pr__res_high_po w=0.35 l=8.805 $ weight 2: 13056 ohm leg at tt, length set on the kit model
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ weight 4: 0.33 um a step
xndata2 rn2 gn cn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weight 4: 0.84 um, wider than its share, for the same reason as weight 2
xrn2 rn2 pad vss sky130_fd_pr__res_high_po w=0.35 l=3.72 $ weight 4: 6528 ohm leg at tt, length set on the kit model
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86 $ weight 8: 0.33 um a step
xndata3 rn3 gn cn3 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ weight 8: 0.18 um a step, about 15 % of the leg
xrn3 rn3 pad vss sky130_fd_pr__res_high_po w=0.35 l=1.305 $ weight 8: 3264 ohm leg at tt, length set on the kit model
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=5.28 l=0.15 nf=2 ad=0.7656 as=1.531 pd=5.86 ps=11.72 $ weight 16: 0.33 um a step
xndata4 rn4 gn cn4 vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 nf=1 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ weight 16: 0.18 um a step, about 15 % of the leg
xrn4 rn4 pad vss sky130_fd_pr__res_high_po w=0.69 l=1.285 $ weight 16: 1632 ohm leg at tt, length set on the kit model
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=10.56 l=0.15 nf=4 ad=1.531 as=2.297 pd=11.72 ps=17.58 $ weight 32: 0.33 um a step
xndata5 rn5 gn cn5 vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=2 ad=0.8352 as=1.67 pd=6.34 ps=12.68 $ weight 32: 0.18 um a step, about 15 % of the leg
xrn5 rn5 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.255 $ weight 32: 816 ohm leg at tt, length set on the kit model

.ends drvout_slice1
