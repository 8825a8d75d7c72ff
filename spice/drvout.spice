* DQ output stage

.subckt drvout gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3
+ gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3
+ gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3
+ gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5
+ pad vdd vss

* unit 0
xu0s0 gp0_0 gn0_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0
xu0s1 gp0_1 gn0_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1
xu0s2 gp0_2 gn0_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice2 $ segment 2, two slices' strength
xu0s3 gp0_3 gn0_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice4 $ segment 3, four slices' strength

* unit 1
xu1s0 gp1_0 gn1_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0
xu1s1 gp1_1 gn1_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1
xu1s2 gp1_2 gn1_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice2 $ segment 2, two slices' strength
xu1s3 gp1_3 gn1_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice4 $ segment 3, four slices' strength

* unit 2
xu2s0 gp2_0 gn2_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0
xu2s1 gp2_1 gn2_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1
xu2s2 gp2_2 gn2_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice2 $ segment 2, two slices' strength
xu2s3 gp2_3 gn2_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice4 $ segment 3, four slices' strength

* unit 3
xu3s0 gp3_0 gn3_0 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 0
xu3s1 gp3_1 gn3_1 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice1 $ segment 1
xu3s2 gp3_2 gn3_2 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice2 $ segment 2, two slices' strength
xu3s3 gp3_3 gn3_3 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss drvout_slice4 $ segment 3, four slices' strength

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

* segment of two slices
.subckt drvout_slice2 gp gn pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
* Every transistor has twice the fingers of drvout_slice1 at the same finger width, so it stays in
* the same model bin. The kit's resistor widths do not double (0.35, 0.69, 1.41, 2.85, 5.73 um), so
* each resistor is one step wider with its length set for half the slice1 leg at tt, VDD/2, on the
* fixed-width model that the extraction names. These legs then stay within 1.1 % of two slice1 legs
* at ss and ff.
* pull-up legs
xpbase rpbase gp vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 nf=12 ad=3.828 as=4.466 pd=29.88 ps=34.86 $ twice pbase, 2.2 um fingers
xrpbase rpbase pad vss sky130_fd_pr__res_high_po w=5.73 l=1.17 $ half the base leg at tt on the 5.73 um model
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ twice pcode0, 1.26 um fingers
xpdata0 rp0 gp cp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ twice pdata0, 1 um fingers
xrp0 rp0 pad vss sky130_fd_pr__res_high_po w=0.69 l=19.365 $ half the weight 1 leg at tt on the 0.69 um model
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=0.7308 as=1.462 pd=5.62 ps=11.24 $ twice pcode1, 2.52 um fingers
xpdata1 rp1 gp cp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ twice pdata1, 1 um fingers
xrp1 rp1 pad vss sky130_fd_pr__res_high_po w=0.69 l=6.02 $ half the weight 2 leg at tt on the 0.69 um model
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=4 ad=1.462 as=2.192 pd=11.24 ps=16.86 $ twice pcode2, 2.52 um fingers
xpdata2 rp2 gp cp2 vdd sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 nf=2 ad=0.4408 as=0.8816 pd=3.62 ps=7.24 $ twice pdata2, 1.52 um fingers
xrp2 rp2 pad vss sky130_fd_pr__res_high_po w=0.69 l=1.35 $ half the weight 4 leg at tt on the 0.69 um model
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=6 ad=2.923 as=3.898 pd=21.9 ps=29.2 $ twice pcode3, 3.36 um fingers
xpdata3 rp3 gp cp3 vdd sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.322 pd=7.24 ps=10.86 $ twice pdata3, 1.52 um fingers
xrp3 rp3 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.335 $ half the weight 8 leg at tt on the 1.41 um model
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 nf=10 ad=5.846 as=7.016 pd=43.22 ps=51.86 $ twice pcode4, 4.03 um fingers
xpdata4 rp4 gp cp4 vdd sky130_fd_pr__pfet_01v8 w=12.16 l=0.15 nf=8 ad=1.763 as=2.204 pd=14.48 ps=18.1 $ twice pdata4, 1.52 um fingers
xrp4 rp4 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.315 $ half the weight 16 leg at tt on the 2.85 um model
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=80.64 l=0.15 nf=20 ad=11.69 as=12.86 pd=86.44 ps=95.08 $ twice pcode5, 4.03 um fingers
xpdata5 rp5 gp cp5 vdd sky130_fd_pr__pfet_01v8 w=24.32 l=0.15 nf=12 ad=3.526 as=4.114 pd=27.8 ps=32.43 $ twice pdata5, 2.03 um fingers
xrp5 rp5 pad vss sky130_fd_pr__res_high_po w=5.73 l=1.305 $ half the weight 32 leg at tt on the 5.73 um model

* pull-down legs
xnbase rnbase gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ twice nbase, 2.5 um fingers
xrnbase rnbase pad vss sky130_fd_pr__res_high_po w=2.85 l=0.665 $ half the base leg at tt on the 2.85 um model
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ twice ncode0, 0.42 um fingers
xndata0 rn0 gn cn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ twice ndata0, 0.42 um fingers
xrn0 rn0 pad vss sky130_fd_pr__res_high_po w=0.69 l=21.71 $ half the weight 1 leg at tt on the 0.69 um model
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 nf=2 ad=0.1914 as=0.3828 pd=1.9 ps=3.8 $ twice ncode1, 0.66 um fingers
xndata1 rn1 gn cn1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=2 ad=0.174 as=0.348 pd=1.78 ps=3.56 $ twice ndata1, 0.6 um fingers
xrn1 rn1 pad vss sky130_fd_pr__res_high_po w=0.69 l=9.205 $ half the weight 2 leg at tt on the 0.69 um model
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=2 ad=0.3828 as=0.7656 pd=3.22 ps=6.44 $ twice ncode2, 1.32 um fingers
xndata2 rn2 gn cn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ twice ndata2, 0.84 um fingers
xrn2 rn2 pad vss sky130_fd_pr__res_high_po w=0.69 l=3.835 $ half the weight 4 leg at tt on the 0.69 um model
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=5.28 l=0.15 nf=2 ad=0.7656 as=1.531 pd=5.86 ps=11.72 $ twice ncode3, 2.64 um fingers
xndata3 rn3 gn cn3 vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 nf=2 ad=0.4176 as=0.8352 pd=3.46 ps=6.92 $ twice ndata3, 1.44 um fingers
xrn3 rn3 pad vss sky130_fd_pr__res_high_po w=0.69 l=1.285 $ half the weight 8 leg at tt on the 0.69 um model
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=10.56 l=0.15 nf=4 ad=1.531 as=2.297 pd=11.72 ps=17.58 $ twice ncode4, 2.64 um fingers
xndata4 rn4 gn cn4 vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=2 ad=0.8352 as=1.67 pd=6.34 ps=12.68 $ twice ndata4, 2.88 um fingers
xrn4 rn4 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ half the weight 16 leg at tt on the 1.41 um model
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=21.12 l=0.15 nf=8 ad=3.062 as=3.828 pd=23.44 ps=29.3 $ twice ncode5, 2.64 um fingers
xndata5 rn5 gn cn5 vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 nf=4 ad=1.67 as=2.506 pd=12.68 ps=19.02 $ twice ndata5, 2.88 um fingers
xrn5 rn5 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.23 $ half the weight 32 leg at tt on the 2.85 um model

.ends drvout_slice2

* segment of four slices
.subckt drvout_slice4 gp gn pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
* Sized as drvout_slice2 with four times the fingers and resistors two width steps up, for a
* quarter of the slice1 leg at tt. The base and weight 32 pull-up legs would need 11.4 um, which the
* kit does not have, and 5.73 um alone cannot get that low, so each takes two of drvout_slice2's
* resistors. These legs stay within 1.6 % of four slice1 legs at ss and ff.
* pull-up legs
xpbase rpbase gp vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=0.15 nf=24 ad=7.656 as=8.294 pd=59.76 ps=64.74 $ four times pbase, 2.2 um fingers
xrpbase_a rpbase pad vss sky130_fd_pr__res_high_po w=5.73 l=1.17 $ one of two slice2 base resistors
xrpbase_b rpbase pad vss sky130_fd_pr__res_high_po w=5.73 l=1.17 $ one of two slice2 base resistors
xpcode0 cp0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=4 ad=0.7308 as=1.096 pd=6.2 ps=9.3 $ four times pcode0, 1.26 um fingers
xpdata0 rp0 gp cp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four times pdata0, 1 um fingers
xrp0 rp0 pad vss sky130_fd_pr__res_high_po w=1.41 l=19.735 $ a quarter of the weight 1 leg at tt on the 1.41 um model
xpcode1 cp1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=4 ad=1.462 as=2.192 pd=11.24 ps=16.86 $ four times pcode1, 2.52 um fingers
xpdata1 rp1 gp cp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four times pdata1, 1 um fingers
xrp1 rp1 pad vss sky130_fd_pr__res_high_po w=1.41 l=6.09 $ a quarter of the weight 2 leg at tt on the 1.41 um model
xpcode2 cp2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.15 nf=8 ad=2.923 as=3.654 pd=22.48 ps=28.1 $ four times pcode2, 2.52 um fingers
xpdata2 rp2 gp cp2 vdd sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 nf=4 ad=0.8816 as=1.322 pd=7.24 ps=10.86 $ four times pdata2, 1.52 um fingers
xrp2 rp2 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.315 $ a quarter of the weight 4 leg at tt on the 1.41 um model
xpcode3 cp3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 w=40.32 l=0.15 nf=12 ad=5.846 as=6.821 pd=43.8 ps=51.1 $ four times pcode3, 3.36 um fingers
xpdata3 rp3 gp cp3 vdd sky130_fd_pr__pfet_01v8 w=12.16 l=0.15 nf=8 ad=1.763 as=2.204 pd=14.48 ps=18.1 $ four times pdata3, 1.52 um fingers
xrp3 rp3 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.31 $ a quarter of the weight 8 leg at tt on the 2.85 um model
xpcode4 cp4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 w=80.64 l=0.15 nf=20 ad=11.69 as=12.86 pd=86.44 ps=95.08 $ four times pcode4, 4.03 um fingers
xpdata4 rp4 gp cp4 vdd sky130_fd_pr__pfet_01v8 w=24.32 l=0.15 nf=16 ad=3.526 as=3.967 pd=28.96 ps=32.58 $ four times pdata4, 1.52 um fingers
xrp4 rp4 pad vss sky130_fd_pr__res_high_po w=5.73 l=1.305 $ a quarter of the weight 16 leg at tt on the 5.73 um model
xpcode5 cp5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 w=161.28 l=0.15 nf=40 ad=23.39 as=24.55 pd=172.88 ps=181.52 $ four times pcode5, 4.03 um fingers
xpdata5 rp5 gp cp5 vdd sky130_fd_pr__pfet_01v8 w=48.64 l=0.15 nf=24 ad=7.053 as=7.641 pd=55.6 ps=60.23 $ four times pdata5, 2.03 um fingers
xrp5_a rp5 pad vss sky130_fd_pr__res_high_po w=5.73 l=1.305 $ one of two slice2 weight 32 resistors
xrp5_b rp5 pad vss sky130_fd_pr__res_high_po w=5.73 l=1.305 $ one of two slice2 weight 32 resistors

* pull-down legs
xnbase rnbase gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ four times nbase, 2.5 um fingers
xrnbase rnbase pad vss sky130_fd_pr__res_high_po w=5.73 l=0.65 $ a quarter of the base leg at tt on the 5.73 um model
xncode0 cn0 pd0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four times ncode0, 0.42 um fingers
xndata0 rn0 gn cn0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four times ndata0, 0.42 um fingers
xrn0 rn0 pad vss sky130_fd_pr__res_high_po w=1.41 l=22.13 $ a quarter of the weight 1 leg at tt on the 1.41 um model
xncode1 cn1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=4 ad=0.3828 as=0.5742 pd=3.8 ps=5.7 $ four times ncode1, 0.66 um fingers
xndata1 rn1 gn cn1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=4 ad=0.348 as=0.522 pd=3.56 ps=5.34 $ four times ndata1, 0.6 um fingers
xrn1 rn1 pad vss sky130_fd_pr__res_high_po w=1.41 l=9.35 $ a quarter of the weight 2 leg at tt on the 1.41 um model
xncode2 cn2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=5.28 l=0.15 nf=4 ad=0.7656 as=1.148 pd=6.44 ps=9.66 $ four times ncode2, 1.32 um fingers
xndata2 rn2 gn cn2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four times ndata2, 0.84 um fingers
xrn2 rn2 pad vss sky130_fd_pr__res_high_po w=1.41 l=3.855 $ a quarter of the weight 4 leg at tt on the 1.41 um model
xncode3 cn3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=10.56 l=0.15 nf=4 ad=1.531 as=2.297 pd=11.72 ps=17.58 $ four times ncode3, 2.64 um fingers
xndata3 rn3 gn cn3 vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=4 ad=0.8352 as=1.253 pd=6.92 ps=10.38 $ four times ndata3, 1.44 um fingers
xrn3 rn3 pad vss sky130_fd_pr__res_high_po w=1.41 l=1.25 $ a quarter of the weight 8 leg at tt on the 1.41 um model
xncode4 cn4 pd4 vss vss sky130_fd_pr__nfet_01v8 w=21.12 l=0.15 nf=8 ad=3.062 as=3.828 pd=23.44 ps=29.3 $ four times ncode4, 2.64 um fingers
xndata4 rn4 gn cn4 vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 nf=4 ad=1.67 as=2.506 pd=12.68 ps=19.02 $ four times ndata4, 2.88 um fingers
xrn4 rn4 pad vss sky130_fd_pr__res_high_po w=2.85 l=1.225 $ a quarter of the weight 16 leg at tt on the 2.85 um model
xncode5 cn5 pd5 vss vss sky130_fd_pr__nfet_01v8 w=42.24 l=0.15 nf=16 ad=6.125 as=6.89 pd=46.88 ps=52.74 $ four times ncode5, 2.64 um fingers
xndata5 rn5 gn cn5 vss sky130_fd_pr__nfet_01v8 w=23.04 l=0.15 nf=8 ad=3.341 as=4.176 pd=25.36 ps=31.7 $ four times ndata5, 2.88 um fingers
xrn5 rn5 pad vss sky130_fd_pr__res_high_po w=5.73 l=1.22 $ a quarter of the weight 32 leg at tt on the 5.73 um model

.ends drvout_slice4
