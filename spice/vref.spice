* VREF ladder and tap select

.subckt vref code0 code1 code2 code3 code4 code5 vref vdd vss

* ladder, tap k at (70 + k) / 140 of VDD
xr0 vss b1 vss sky130_fd_pr__res_high_po_5p73 l=1 $ 140 equal units of about 130 ohm: the heads cancel in every ratio, about 100 uA through the ladder
xr1 b1 b2 vss sky130_fd_pr__res_high_po_5p73 l=1
xr2 b2 b3 vss sky130_fd_pr__res_high_po_5p73 l=1
xr3 b3 b4 vss sky130_fd_pr__res_high_po_5p73 l=1
xr4 b4 b5 vss sky130_fd_pr__res_high_po_5p73 l=1
xr5 b5 b6 vss sky130_fd_pr__res_high_po_5p73 l=1
xr6 b6 b7 vss sky130_fd_pr__res_high_po_5p73 l=1
xr7 b7 b8 vss sky130_fd_pr__res_high_po_5p73 l=1
xr8 b8 b9 vss sky130_fd_pr__res_high_po_5p73 l=1
xr9 b9 b10 vss sky130_fd_pr__res_high_po_5p73 l=1
xr10 b10 b11 vss sky130_fd_pr__res_high_po_5p73 l=1
xr11 b11 b12 vss sky130_fd_pr__res_high_po_5p73 l=1
xr12 b12 b13 vss sky130_fd_pr__res_high_po_5p73 l=1
xr13 b13 b14 vss sky130_fd_pr__res_high_po_5p73 l=1
xr14 b14 b15 vss sky130_fd_pr__res_high_po_5p73 l=1
xr15 b15 b16 vss sky130_fd_pr__res_high_po_5p73 l=1
xr16 b16 b17 vss sky130_fd_pr__res_high_po_5p73 l=1
xr17 b17 b18 vss sky130_fd_pr__res_high_po_5p73 l=1
xr18 b18 b19 vss sky130_fd_pr__res_high_po_5p73 l=1
xr19 b19 b20 vss sky130_fd_pr__res_high_po_5p73 l=1
xr20 b20 b21 vss sky130_fd_pr__res_high_po_5p73 l=1
xr21 b21 b22 vss sky130_fd_pr__res_high_po_5p73 l=1
xr22 b22 b23 vss sky130_fd_pr__res_high_po_5p73 l=1
xr23 b23 b24 vss sky130_fd_pr__res_high_po_5p73 l=1
xr24 b24 b25 vss sky130_fd_pr__res_high_po_5p73 l=1
xr25 b25 b26 vss sky130_fd_pr__res_high_po_5p73 l=1
xr26 b26 b27 vss sky130_fd_pr__res_high_po_5p73 l=1
xr27 b27 b28 vss sky130_fd_pr__res_high_po_5p73 l=1
xr28 b28 b29 vss sky130_fd_pr__res_high_po_5p73 l=1
xr29 b29 b30 vss sky130_fd_pr__res_high_po_5p73 l=1
xr30 b30 b31 vss sky130_fd_pr__res_high_po_5p73 l=1
xr31 b31 b32 vss sky130_fd_pr__res_high_po_5p73 l=1
xr32 b32 b33 vss sky130_fd_pr__res_high_po_5p73 l=1
xr33 b33 b34 vss sky130_fd_pr__res_high_po_5p73 l=1
xr34 b34 b35 vss sky130_fd_pr__res_high_po_5p73 l=1
xr35 b35 b36 vss sky130_fd_pr__res_high_po_5p73 l=1
xr36 b36 b37 vss sky130_fd_pr__res_high_po_5p73 l=1
xr37 b37 b38 vss sky130_fd_pr__res_high_po_5p73 l=1
xr38 b38 b39 vss sky130_fd_pr__res_high_po_5p73 l=1
xr39 b39 b40 vss sky130_fd_pr__res_high_po_5p73 l=1
xr40 b40 b41 vss sky130_fd_pr__res_high_po_5p73 l=1
xr41 b41 b42 vss sky130_fd_pr__res_high_po_5p73 l=1
xr42 b42 b43 vss sky130_fd_pr__res_high_po_5p73 l=1
xr43 b43 b44 vss sky130_fd_pr__res_high_po_5p73 l=1
xr44 b44 b45 vss sky130_fd_pr__res_high_po_5p73 l=1
xr45 b45 b46 vss sky130_fd_pr__res_high_po_5p73 l=1
xr46 b46 b47 vss sky130_fd_pr__res_high_po_5p73 l=1
xr47 b47 b48 vss sky130_fd_pr__res_high_po_5p73 l=1
xr48 b48 b49 vss sky130_fd_pr__res_high_po_5p73 l=1
xr49 b49 b50 vss sky130_fd_pr__res_high_po_5p73 l=1
xr50 b50 b51 vss sky130_fd_pr__res_high_po_5p73 l=1
xr51 b51 b52 vss sky130_fd_pr__res_high_po_5p73 l=1
xr52 b52 b53 vss sky130_fd_pr__res_high_po_5p73 l=1
xr53 b53 b54 vss sky130_fd_pr__res_high_po_5p73 l=1
xr54 b54 b55 vss sky130_fd_pr__res_high_po_5p73 l=1
xr55 b55 b56 vss sky130_fd_pr__res_high_po_5p73 l=1
xr56 b56 b57 vss sky130_fd_pr__res_high_po_5p73 l=1
xr57 b57 b58 vss sky130_fd_pr__res_high_po_5p73 l=1
xr58 b58 b59 vss sky130_fd_pr__res_high_po_5p73 l=1
xr59 b59 b60 vss sky130_fd_pr__res_high_po_5p73 l=1
xr60 b60 b61 vss sky130_fd_pr__res_high_po_5p73 l=1
xr61 b61 b62 vss sky130_fd_pr__res_high_po_5p73 l=1
xr62 b62 b63 vss sky130_fd_pr__res_high_po_5p73 l=1
xr63 b63 b64 vss sky130_fd_pr__res_high_po_5p73 l=1
xr64 b64 b65 vss sky130_fd_pr__res_high_po_5p73 l=1
xr65 b65 b66 vss sky130_fd_pr__res_high_po_5p73 l=1
xr66 b66 b67 vss sky130_fd_pr__res_high_po_5p73 l=1
xr67 b67 b68 vss sky130_fd_pr__res_high_po_5p73 l=1
xr68 b68 b69 vss sky130_fd_pr__res_high_po_5p73 l=1
xr69 b69 t0 vss sky130_fd_pr__res_high_po_5p73 l=1
xr70 t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=1
xr71 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=1
xr72 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=1
xr73 t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=1
xr74 t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=1
xr75 t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=1
xr76 t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=1
xr77 t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=1
xr78 t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=1
xr79 t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=1
xr80 t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=1
xr81 t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=1
xr82 t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=1
xr83 t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=1
xr84 t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=1
xr85 t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=1
xr86 t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=1
xr87 t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=1
xr88 t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=1
xr89 t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=1
xr90 t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=1
xr91 t21 t22 vss sky130_fd_pr__res_high_po_5p73 l=1
xr92 t22 t23 vss sky130_fd_pr__res_high_po_5p73 l=1
xr93 t23 t24 vss sky130_fd_pr__res_high_po_5p73 l=1
xr94 t24 t25 vss sky130_fd_pr__res_high_po_5p73 l=1
xr95 t25 t26 vss sky130_fd_pr__res_high_po_5p73 l=1
xr96 t26 t27 vss sky130_fd_pr__res_high_po_5p73 l=1
xr97 t27 t28 vss sky130_fd_pr__res_high_po_5p73 l=1
xr98 t28 t29 vss sky130_fd_pr__res_high_po_5p73 l=1
xr99 t29 t30 vss sky130_fd_pr__res_high_po_5p73 l=1
xr100 t30 t31 vss sky130_fd_pr__res_high_po_5p73 l=1
xr101 t31 t32 vss sky130_fd_pr__res_high_po_5p73 l=1
xr102 t32 t33 vss sky130_fd_pr__res_high_po_5p73 l=1
xr103 t33 t34 vss sky130_fd_pr__res_high_po_5p73 l=1
xr104 t34 t35 vss sky130_fd_pr__res_high_po_5p73 l=1
xr105 t35 t36 vss sky130_fd_pr__res_high_po_5p73 l=1
xr106 t36 t37 vss sky130_fd_pr__res_high_po_5p73 l=1
xr107 t37 t38 vss sky130_fd_pr__res_high_po_5p73 l=1
xr108 t38 t39 vss sky130_fd_pr__res_high_po_5p73 l=1
xr109 t39 t40 vss sky130_fd_pr__res_high_po_5p73 l=1
xr110 t40 t41 vss sky130_fd_pr__res_high_po_5p73 l=1
xr111 t41 t42 vss sky130_fd_pr__res_high_po_5p73 l=1
xr112 t42 t43 vss sky130_fd_pr__res_high_po_5p73 l=1
xr113 t43 t44 vss sky130_fd_pr__res_high_po_5p73 l=1
xr114 t44 t45 vss sky130_fd_pr__res_high_po_5p73 l=1
xr115 t45 t46 vss sky130_fd_pr__res_high_po_5p73 l=1
xr116 t46 t47 vss sky130_fd_pr__res_high_po_5p73 l=1
xr117 t47 t48 vss sky130_fd_pr__res_high_po_5p73 l=1
xr118 t48 t49 vss sky130_fd_pr__res_high_po_5p73 l=1
xr119 t49 t50 vss sky130_fd_pr__res_high_po_5p73 l=1
xr120 t50 t51 vss sky130_fd_pr__res_high_po_5p73 l=1
xr121 t51 t52 vss sky130_fd_pr__res_high_po_5p73 l=1
xr122 t52 t53 vss sky130_fd_pr__res_high_po_5p73 l=1
xr123 t53 t54 vss sky130_fd_pr__res_high_po_5p73 l=1
xr124 t54 t55 vss sky130_fd_pr__res_high_po_5p73 l=1
xr125 t55 t56 vss sky130_fd_pr__res_high_po_5p73 l=1
xr126 t56 t57 vss sky130_fd_pr__res_high_po_5p73 l=1
xr127 t57 t58 vss sky130_fd_pr__res_high_po_5p73 l=1
xr128 t58 t59 vss sky130_fd_pr__res_high_po_5p73 l=1
xr129 t59 t60 vss sky130_fd_pr__res_high_po_5p73 l=1
xr130 t60 t61 vss sky130_fd_pr__res_high_po_5p73 l=1
xr131 t61 t62 vss sky130_fd_pr__res_high_po_5p73 l=1
xr132 t62 t63 vss sky130_fd_pr__res_high_po_5p73 l=1
xr133 t63 u1 vss sky130_fd_pr__res_high_po_5p73 l=1
xr134 u1 u2 vss sky130_fd_pr__res_high_po_5p73 l=1
xr135 u2 u3 vss sky130_fd_pr__res_high_po_5p73 l=1
xr136 u3 u4 vss sky130_fd_pr__res_high_po_5p73 l=1
xr137 u4 u5 vss sky130_fd_pr__res_high_po_5p73 l=1
xr138 u5 u6 vss sky130_fd_pr__res_high_po_5p73 l=1
xr139 u6 vdd vss sky130_fd_pr__res_high_po_5p73 l=1

* code complements
xcp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static: minimum gates in the decoders
xcn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decode code0 to code2, one-hot
xlow0p0 low0_u0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series: three times the minimum
xlow0p1 low0_u1 code1 low0_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow0p2 low0 code2 low0_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow0n0 low0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow0n1 low0 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow0n2 low0 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow0ip low0b low0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow0in low0b low0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow1p0 low1_u0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow1p1 low1_u1 code1 low1_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow1p2 low1 code2 low1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow1n0 low1 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow1n1 low1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow1n2 low1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow1ip low1b low1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow1in low1b low1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow2p0 low2_u0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow2p1 low2_u1 codeb1 low2_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow2p2 low2 code2 low2_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow2n0 low2 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow2n1 low2 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow2n2 low2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow2ip low2b low2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow2in low2b low2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow3p0 low3_u0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow3p1 low3_u1 codeb1 low3_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow3p2 low3 code2 low3_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow3n0 low3 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow3n1 low3 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow3n2 low3 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow3ip low3b low3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow3in low3b low3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow4p0 low4_u0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow4p1 low4_u1 code1 low4_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow4p2 low4 codeb2 low4_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow4n0 low4 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow4n1 low4 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow4n2 low4 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow4ip low4b low4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow4in low4b low4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow5p0 low5_u0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow5p1 low5_u1 code1 low5_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow5p2 low5 codeb2 low5_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow5n0 low5 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow5n1 low5 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow5n2 low5 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow5ip low5b low5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow5in low5b low5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow6p0 low6_u0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow6p1 low6_u1 codeb1 low6_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow6p2 low6 codeb2 low6_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow6n0 low6 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow6n1 low6 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow6n2 low6 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow6ip low6b low6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow6in low6b low6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow7p0 low7_u0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow7p1 low7_u1 codeb1 low7_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow7p2 low7 codeb2 low7_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlow7n0 low7 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow7n1 low7 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow7n2 low7 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow7ip low7b low7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlow7in low7b low7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decode code3 to code5, one-hot
xhigh0p0 high0_u0 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh0p1 high0_u1 code4 high0_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh0p2 high0 code5 high0_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh0n0 high0 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh0n1 high0 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh0n2 high0 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh0ip high0b high0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh0in high0b high0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh1p0 high1_u0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh1p1 high1_u1 code4 high1_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh1p2 high1 code5 high1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh1n0 high1 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh1n1 high1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh1n2 high1 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh1ip high1b high1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh1in high1b high1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh2p0 high2_u0 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh2p1 high2_u1 codeb4 high2_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh2p2 high2 code5 high2_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh2n0 high2 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh2n1 high2 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh2n2 high2 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh2ip high2b high2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh2in high2b high2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh3p0 high3_u0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh3p1 high3_u1 codeb4 high3_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh3p2 high3 code5 high3_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh3n0 high3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh3n1 high3 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh3n2 high3 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh3ip high3b high3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh3in high3b high3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh4p0 high4_u0 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh4p1 high4_u1 code4 high4_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh4p2 high4 codeb5 high4_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh4n0 high4 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh4n1 high4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh4n2 high4 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh4ip high4b high4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh4in high4b high4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh5p0 high5_u0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh5p1 high5_u1 code4 high5_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh5p2 high5 codeb5 high5_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh5n0 high5 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh5n1 high5 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh5n2 high5 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh5ip high5b high5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh5in high5b high5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh6p0 high6_u0 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh6p1 high6_u1 codeb4 high6_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh6p2 high6 codeb5 high6_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh6n0 high6 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh6n1 high6 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh6n2 high6 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh6ip high6b high6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh6in high6b high6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh7p0 high7_u0 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh7p1 high7_u1 codeb4 high7_u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh7p2 high7 codeb5 high7_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhigh7n0 high7 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh7n1 high7 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh7n2 high7 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh7ip high7b high7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhigh7in high7b high7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* select within each group of eight taps
xs0p grp0 low0b t0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS carries the taps above 1 V, where the NMOS has little overdrive
xs0n grp0 low0 t0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as the PMOS: carries the lowest taps, which settle slowest
xs1p grp0 low1b t1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1n grp0 low1 t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2p grp0 low2b t2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2n grp0 low2 t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3p grp0 low3b t3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3n grp0 low3 t3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4p grp0 low4b t4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4n grp0 low4 t4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5p grp0 low5b t5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5n grp0 low5 t5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6p grp0 low6b t6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6n grp0 low6 t6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7p grp0 low7b t7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7n grp0 low7 t7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8p grp1 low0b t8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8n grp1 low0 t8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs9p grp1 low1b t9 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs9n grp1 low1 t9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs10p grp1 low2b t10 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs10n grp1 low2 t10 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs11p grp1 low3b t11 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs11n grp1 low3 t11 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs12p grp1 low4b t12 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs12n grp1 low4 t12 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs13p grp1 low5b t13 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs13n grp1 low5 t13 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs14p grp1 low6b t14 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs14n grp1 low6 t14 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs15p grp1 low7b t15 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs15n grp1 low7 t15 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs16p grp2 low0b t16 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs16n grp2 low0 t16 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs17p grp2 low1b t17 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs17n grp2 low1 t17 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs18p grp2 low2b t18 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs18n grp2 low2 t18 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs19p grp2 low3b t19 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs19n grp2 low3 t19 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs20p grp2 low4b t20 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs20n grp2 low4 t20 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs21p grp2 low5b t21 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs21n grp2 low5 t21 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs22p grp2 low6b t22 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs22n grp2 low6 t22 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs23p grp2 low7b t23 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs23n grp2 low7 t23 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs24p grp3 low0b t24 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs24n grp3 low0 t24 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs25p grp3 low1b t25 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs25n grp3 low1 t25 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs26p grp3 low2b t26 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs26n grp3 low2 t26 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs27p grp3 low3b t27 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs27n grp3 low3 t27 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs28p grp3 low4b t28 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs28n grp3 low4 t28 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs29p grp3 low5b t29 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs29n grp3 low5 t29 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs30p grp3 low6b t30 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs30n grp3 low6 t30 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs31p grp3 low7b t31 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs31n grp3 low7 t31 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs32p grp4 low0b t32 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs32n grp4 low0 t32 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs33p grp4 low1b t33 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs33n grp4 low1 t33 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs34p grp4 low2b t34 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs34n grp4 low2 t34 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs35p grp4 low3b t35 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs35n grp4 low3 t35 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs36p grp4 low4b t36 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs36n grp4 low4 t36 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs37p grp4 low5b t37 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs37n grp4 low5 t37 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs38p grp4 low6b t38 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs38n grp4 low6 t38 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs39p grp4 low7b t39 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs39n grp4 low7 t39 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs40p grp5 low0b t40 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs40n grp5 low0 t40 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs41p grp5 low1b t41 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs41n grp5 low1 t41 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs42p grp5 low2b t42 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs42n grp5 low2 t42 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs43p grp5 low3b t43 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs43n grp5 low3 t43 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs44p grp5 low4b t44 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs44n grp5 low4 t44 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs45p grp5 low5b t45 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs45n grp5 low5 t45 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs46p grp5 low6b t46 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs46n grp5 low6 t46 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs47p grp5 low7b t47 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs47n grp5 low7 t47 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs48p grp6 low0b t48 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs48n grp6 low0 t48 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs49p grp6 low1b t49 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs49n grp6 low1 t49 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs50p grp6 low2b t50 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs50n grp6 low2 t50 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs51p grp6 low3b t51 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs51n grp6 low3 t51 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs52p grp6 low4b t52 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs52n grp6 low4 t52 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs53p grp6 low5b t53 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs53n grp6 low5 t53 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs54p grp6 low6b t54 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs54n grp6 low6 t54 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs55p grp6 low7b t55 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs55n grp6 low7 t55 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs56p grp7 low0b t56 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs56n grp7 low0 t56 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs57p grp7 low1b t57 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs57n grp7 low1 t57 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs58p grp7 low2b t58 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs58n grp7 low2 t58 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs59p grp7 low3b t59 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs59n grp7 low3 t59 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs60p grp7 low4b t60 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs60n grp7 low4 t60 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs61p grp7 low5b t61 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs61n grp7 low5 t61 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs62p grp7 low6b t62 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs62n grp7 low6 t62 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs63p grp7 low7b t63 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs63n grp7 low7 t63 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* select the group
xg0p vref high0b grp0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the tap switch: it carries the decoupling charge for all eight groups
xg0n vref high0 grp0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg1p vref high1b grp1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg1n vref high1 grp1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg2p vref high2b grp2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg2n vref high2 grp2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg3p vref high3b grp3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg3n vref high3 grp3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg4p vref high4b grp4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg4n vref high4 grp4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg5p vref high5b grp5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg5n vref high5 grp5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg6p vref high6b grp6 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg6n vref high6 grp6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg7p vref high7b grp7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xg7n vref high7 grp7 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* decoupling
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: holds the tap against slicer kickback, and with the wide switches settles within 100 ns at ss

.ends vref
