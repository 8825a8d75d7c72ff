* VREF ladder and tap select

.subckt vref code0 code1 code2 code3 code4 code5 vref vdd vss

* ladder, 140 equal units of about 130 ohm: taps at (70 + code) / 140 of VDD
xr0 vss b1 vss sky130_fd_pr__res_high_po_5p73 l=1 $ equal units so the heads cancel in every ratio; about 100 uA through the ladder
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
xip0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static: minimum inverter
xin0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static: minimum inverter
xip1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* select on code0
xp1_0 t0 code0 m1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS carries the taps above 1 V, where the NMOS has no overdrive
xn1_0 t0 codeb0 m1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps the lowest taps at ss
xp1_1 t1 codeb0 m1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_1 t1 code0 m1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2 t2 code0 m1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_2 t2 codeb0 m1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3 t3 codeb0 m1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_3 t3 code0 m1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4 t4 code0 m1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_4 t4 codeb0 m1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5 t5 codeb0 m1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_5 t5 code0 m1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6 t6 code0 m1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_6 t6 codeb0 m1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7 t7 codeb0 m1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_7 t7 code0 m1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_8 t8 code0 m1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_8 t8 codeb0 m1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_9 t9 codeb0 m1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_9 t9 code0 m1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_10 t10 code0 m1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_10 t10 codeb0 m1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_11 t11 codeb0 m1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_11 t11 code0 m1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_12 t12 code0 m1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_12 t12 codeb0 m1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_13 t13 codeb0 m1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_13 t13 code0 m1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_14 t14 code0 m1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_14 t14 codeb0 m1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_15 t15 codeb0 m1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_15 t15 code0 m1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_16 t16 code0 m1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_16 t16 codeb0 m1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_17 t17 codeb0 m1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_17 t17 code0 m1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_18 t18 code0 m1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_18 t18 codeb0 m1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_19 t19 codeb0 m1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_19 t19 code0 m1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_20 t20 code0 m1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_20 t20 codeb0 m1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_21 t21 codeb0 m1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_21 t21 code0 m1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_22 t22 code0 m1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_22 t22 codeb0 m1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_23 t23 codeb0 m1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_23 t23 code0 m1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_24 t24 code0 m1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_24 t24 codeb0 m1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_25 t25 codeb0 m1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_25 t25 code0 m1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_26 t26 code0 m1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_26 t26 codeb0 m1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_27 t27 codeb0 m1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_27 t27 code0 m1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_28 t28 code0 m1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_28 t28 codeb0 m1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_29 t29 codeb0 m1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_29 t29 code0 m1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_30 t30 code0 m1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_30 t30 codeb0 m1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_31 t31 codeb0 m1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_31 t31 code0 m1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_32 t32 code0 m1_16 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_32 t32 codeb0 m1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_33 t33 codeb0 m1_16 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_33 t33 code0 m1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_34 t34 code0 m1_17 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_34 t34 codeb0 m1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_35 t35 codeb0 m1_17 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_35 t35 code0 m1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_36 t36 code0 m1_18 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_36 t36 codeb0 m1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_37 t37 codeb0 m1_18 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_37 t37 code0 m1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_38 t38 code0 m1_19 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_38 t38 codeb0 m1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_39 t39 codeb0 m1_19 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_39 t39 code0 m1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_40 t40 code0 m1_20 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_40 t40 codeb0 m1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_41 t41 codeb0 m1_20 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_41 t41 code0 m1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_42 t42 code0 m1_21 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_42 t42 codeb0 m1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_43 t43 codeb0 m1_21 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_43 t43 code0 m1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_44 t44 code0 m1_22 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_44 t44 codeb0 m1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_45 t45 codeb0 m1_22 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_45 t45 code0 m1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_46 t46 code0 m1_23 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_46 t46 codeb0 m1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_47 t47 codeb0 m1_23 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_47 t47 code0 m1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_48 t48 code0 m1_24 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_48 t48 codeb0 m1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_49 t49 codeb0 m1_24 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_49 t49 code0 m1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_50 t50 code0 m1_25 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_50 t50 codeb0 m1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_51 t51 codeb0 m1_25 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_51 t51 code0 m1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_52 t52 code0 m1_26 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_52 t52 codeb0 m1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_53 t53 codeb0 m1_26 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_53 t53 code0 m1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_54 t54 code0 m1_27 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_54 t54 codeb0 m1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_55 t55 codeb0 m1_27 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_55 t55 code0 m1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_56 t56 code0 m1_28 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_56 t56 codeb0 m1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_57 t57 codeb0 m1_28 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_57 t57 code0 m1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_58 t58 code0 m1_29 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_58 t58 codeb0 m1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_59 t59 codeb0 m1_29 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_59 t59 code0 m1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_60 t60 code0 m1_30 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_60 t60 codeb0 m1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_61 t61 codeb0 m1_30 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_61 t61 code0 m1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_62 t62 code0 m1_31 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_62 t62 codeb0 m1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_63 t63 codeb0 m1_31 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_63 t63 code0 m1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select on code1
xp2_0 m1_0 code1 m2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_0 m1_0 codeb1 m2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1 m1_1 codeb1 m2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_1 m1_1 code1 m2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2 m1_2 code1 m2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_2 m1_2 codeb1 m2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3 m1_3 codeb1 m2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_3 m1_3 code1 m2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_4 m1_4 code1 m2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_4 m1_4 codeb1 m2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_5 m1_5 codeb1 m2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_5 m1_5 code1 m2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_6 m1_6 code1 m2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_6 m1_6 codeb1 m2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_7 m1_7 codeb1 m2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_7 m1_7 code1 m2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_8 m1_8 code1 m2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_8 m1_8 codeb1 m2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_9 m1_9 codeb1 m2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_9 m1_9 code1 m2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_10 m1_10 code1 m2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_10 m1_10 codeb1 m2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_11 m1_11 codeb1 m2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_11 m1_11 code1 m2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_12 m1_12 code1 m2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_12 m1_12 codeb1 m2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_13 m1_13 codeb1 m2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_13 m1_13 code1 m2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_14 m1_14 code1 m2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_14 m1_14 codeb1 m2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_15 m1_15 codeb1 m2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_15 m1_15 code1 m2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_16 m1_16 code1 m2_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_16 m1_16 codeb1 m2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_17 m1_17 codeb1 m2_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_17 m1_17 code1 m2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_18 m1_18 code1 m2_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_18 m1_18 codeb1 m2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_19 m1_19 codeb1 m2_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_19 m1_19 code1 m2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_20 m1_20 code1 m2_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_20 m1_20 codeb1 m2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_21 m1_21 codeb1 m2_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_21 m1_21 code1 m2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_22 m1_22 code1 m2_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_22 m1_22 codeb1 m2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_23 m1_23 codeb1 m2_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_23 m1_23 code1 m2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_24 m1_24 code1 m2_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_24 m1_24 codeb1 m2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_25 m1_25 codeb1 m2_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_25 m1_25 code1 m2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_26 m1_26 code1 m2_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_26 m1_26 codeb1 m2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_27 m1_27 codeb1 m2_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_27 m1_27 code1 m2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_28 m1_28 code1 m2_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_28 m1_28 codeb1 m2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_29 m1_29 codeb1 m2_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_29 m1_29 code1 m2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_30 m1_30 code1 m2_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_30 m1_30 codeb1 m2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_31 m1_31 codeb1 m2_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_31 m1_31 code1 m2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select on code2
xp3_0 m2_0 code2 m3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_0 m2_0 codeb2 m3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_1 m2_1 codeb2 m3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_1 m2_1 code2 m3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_2 m2_2 code2 m3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_2 m2_2 codeb2 m3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_3 m2_3 codeb2 m3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_3 m2_3 code2 m3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_4 m2_4 code2 m3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_4 m2_4 codeb2 m3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_5 m2_5 codeb2 m3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_5 m2_5 code2 m3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_6 m2_6 code2 m3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_6 m2_6 codeb2 m3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_7 m2_7 codeb2 m3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_7 m2_7 code2 m3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_8 m2_8 code2 m3_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_8 m2_8 codeb2 m3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_9 m2_9 codeb2 m3_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_9 m2_9 code2 m3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_10 m2_10 code2 m3_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_10 m2_10 codeb2 m3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_11 m2_11 codeb2 m3_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_11 m2_11 code2 m3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_12 m2_12 code2 m3_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_12 m2_12 codeb2 m3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_13 m2_13 codeb2 m3_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_13 m2_13 code2 m3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_14 m2_14 code2 m3_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_14 m2_14 codeb2 m3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_15 m2_15 codeb2 m3_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_15 m2_15 code2 m3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select on code3
xp4_0 m3_0 code3 m4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_0 m3_0 codeb3 m4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_1 m3_1 codeb3 m4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_1 m3_1 code3 m4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_2 m3_2 code3 m4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_2 m3_2 codeb3 m4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_3 m3_3 codeb3 m4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_3 m3_3 code3 m4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_4 m3_4 code3 m4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_4 m3_4 codeb3 m4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_5 m3_5 codeb3 m4_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_5 m3_5 code3 m4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_6 m3_6 code3 m4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_6 m3_6 codeb3 m4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_7 m3_7 codeb3 m4_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4_7 m3_7 code3 m4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select on code4
xp5_0 m4_0 code4 m5_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5_0 m4_0 codeb4 m5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5_1 m4_1 codeb4 m5_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5_1 m4_1 code4 m5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5_2 m4_2 code4 m5_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5_2 m4_2 codeb4 m5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5_3 m4_3 codeb4 m5_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5_3 m4_3 code4 m5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select on code5
xp6_0 m5_0 code5 vsel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6_0 m5_0 codeb5 vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6_1 m5_1 codeb5 vsel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6_1 m5_1 code5 vsel vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
xrout vsel vref vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm: isolates the switch tree from the decoupling
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: holds the tap against slicer kickback

.ends vref
