* Unit handover at the segment gates

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ZQ codes nearest 48 ohm at each corner (zq_impedance deck), picked by the corner's supply
.param pucode = {vdd < 1.75 ? 37 : vdd > 1.85 ? 18 : 27}
.param pdcode = {vdd < 1.75 ? 44 : vdd > 1.85 ? 16 : 26}
vpu0 pu0_src 0 {vdd * (floor(pucode / 1) - 2 * floor(pucode / 2))}
rpu0 pu0_src pu0 1k
vpub0 pub0_src 0 {vdd * (1 - (floor(pucode / 1) - 2 * floor(pucode / 2)))}
rpub0 pub0_src pub0 1k
vpu1 pu1_src 0 {vdd * (floor(pucode / 2) - 2 * floor(pucode / 4))}
rpu1 pu1_src pu1 1k
vpub1 pub1_src 0 {vdd * (1 - (floor(pucode / 2) - 2 * floor(pucode / 4)))}
rpub1 pub1_src pub1 1k
vpu2 pu2_src 0 {vdd * (floor(pucode / 4) - 2 * floor(pucode / 8))}
rpu2 pu2_src pu2 1k
vpub2 pub2_src 0 {vdd * (1 - (floor(pucode / 4) - 2 * floor(pucode / 8)))}
rpub2 pub2_src pub2 1k
vpu3 pu3_src 0 {vdd * (floor(pucode / 8) - 2 * floor(pucode / 16))}
rpu3 pu3_src pu3 1k
vpub3 pub3_src 0 {vdd * (1 - (floor(pucode / 8) - 2 * floor(pucode / 16)))}
rpub3 pub3_src pub3 1k
vpu4 pu4_src 0 {vdd * (floor(pucode / 16) - 2 * floor(pucode / 32))}
rpu4 pu4_src pu4 1k
vpub4 pub4_src 0 {vdd * (1 - (floor(pucode / 16) - 2 * floor(pucode / 32)))}
rpub4 pub4_src pub4 1k
vpu5 pu5_src 0 {vdd * (floor(pucode / 32) - 2 * floor(pucode / 64))}
rpu5 pu5_src pu5 1k
vpub5 pub5_src 0 {vdd * (1 - (floor(pucode / 32) - 2 * floor(pucode / 64)))}
rpub5 pub5_src pub5 1k
vpd0 pd0_src 0 {vdd * (floor(pdcode / 1) - 2 * floor(pdcode / 2))}
rpd0 pd0_src pd0 1k
vpdb0 pdb0_src 0 {vdd * (1 - (floor(pdcode / 1) - 2 * floor(pdcode / 2)))}
rpdb0 pdb0_src pdb0 1k
vpd1 pd1_src 0 {vdd * (floor(pdcode / 2) - 2 * floor(pdcode / 4))}
rpd1 pd1_src pd1 1k
vpdb1 pdb1_src 0 {vdd * (1 - (floor(pdcode / 2) - 2 * floor(pdcode / 4)))}
rpdb1 pdb1_src pdb1 1k
vpd2 pd2_src 0 {vdd * (floor(pdcode / 4) - 2 * floor(pdcode / 8))}
rpd2 pd2_src pd2 1k
vpdb2 pdb2_src 0 {vdd * (1 - (floor(pdcode / 4) - 2 * floor(pdcode / 8)))}
rpdb2 pdb2_src pdb2 1k
vpd3 pd3_src 0 {vdd * (floor(pdcode / 8) - 2 * floor(pdcode / 16))}
rpd3 pd3_src pd3 1k
vpdb3 pdb3_src 0 {vdd * (1 - (floor(pdcode / 8) - 2 * floor(pdcode / 16)))}
rpdb3 pdb3_src pdb3 1k
vpd4 pd4_src 0 {vdd * (floor(pdcode / 16) - 2 * floor(pdcode / 32))}
rpd4 pd4_src pd4 1k
vpdb4 pdb4_src 0 {vdd * (1 - (floor(pdcode / 16) - 2 * floor(pdcode / 32)))}
rpdb4 pdb4_src pdb4 1k
vpd5 pd5_src 0 {vdd * (floor(pdcode / 32) - 2 * floor(pdcode / 64))}
rpd5 pd5_src pd5 1k
vpdb5 pdb5_src 0 {vdd * (1 - (floor(pdcode / 32) - 2 * floor(pdcode / 64)))}
rpdb5 pdb5_src pdb5 1k

* window phases through the clock buffers
vck0 ck0_src 0 pulse(0 {vdd} 0.00n 60p 60p 940p 2n)
rck0 ck0_src ck0 50
xckb0 ck0 ckt0 vdd vss clkbuf
vck90 ck90_src 0 pulse(0 {vdd} 0.50n 60p 60p 940p 2n)
rck90 ck90_src ck90 50
xckb90 ck90 ckt90 vdd vss clkbuf
vck180 ck180_src 0 pulse(0 {vdd} 1.00n 60p 60p 940p 2n)
rck180 ck180_src ck180 50
xckb180 ck180 ckt180 vdd vss clkbuf
vck270 ck270_src 0 pulse(0 {vdd} 1.50n 60p 60p 940p 2n)
rck270 ck270_src ck270 50
xckb270 ck270 ckt270 vdd vss clkbuf

* bits 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 0 0 1 1 0, with their flags, 1.5 UI ahead of each window
vd0 d0_src 0 pwl(0.00n 0 3.25n 0 3.31n {vdd} 7.25n {vdd} 7.31n 0 9.25n 0 9.31n {vdd} 11.25n {vdd} 11.31n 0)
rd0 d0_src d0 1k
vamp0 amp0_src 0 pwl(0.00n 0 7.25n 0 7.31n {vdd} 9.25n {vdd} 9.31n 0 11.25n 0 11.31n {vdd})
ramp0 amp0_src amp0 1k
vrun0_1 run0_1_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd} 7.25n {vdd} 7.31n 0)
rrun0_1 run0_1_src run0_1 1k
vrun0_2 run0_2_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd} 7.25n {vdd} 7.31n 0)
rrun0_2 run0_2_src run0_2 1k
vrun0_3 run0_3_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd} 7.25n {vdd} 7.31n 0)
rrun0_3 run0_3_src run0_3 1k
vrun0_4 run0_4_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd} 7.25n {vdd} 7.31n 0)
rrun0_4 run0_4_src run0_4 1k
vd1 d1_src 0 pwl(0.00n 0 3.75n 0 3.81n {vdd} 7.75n {vdd} 7.81n 0 11.75n 0 11.81n {vdd})
rd1 d1_src d1 1k
vamp1 amp1_src 0 pwl(0.00n {vdd} 3.75n {vdd} 3.81n 0 7.75n 0 7.81n {vdd} 9.75n {vdd} 9.81n 0)
ramp1 amp1_src amp1 1k
vrun1_1 run1_1_src 0 pwl(0.00n 0 3.75n 0 3.81n {vdd} 7.75n {vdd} 7.81n 0 9.75n 0 9.81n {vdd} 11.75n {vdd} 11.81n 0)
rrun1_1 run1_1_src run1_1 1k
vrun1_2 run1_2_src 0 pwl(0.00n 0 5.75n 0 5.81n {vdd} 7.75n {vdd} 7.81n 0)
rrun1_2 run1_2_src run1_2 1k
vrun1_3 run1_3_src 0 pwl(0.00n 0 5.75n 0 5.81n {vdd} 7.75n {vdd} 7.81n 0)
rrun1_3 run1_3_src run1_3 1k
vrun1_4 run1_4_src 0 pwl(0.00n 0 5.75n 0 5.81n {vdd} 7.75n {vdd} 7.81n 0)
rrun1_4 run1_4_src run1_4 1k
vd2 d2_src 0 pwl(0.00n 0 4.25n 0 4.31n {vdd} 6.25n {vdd} 6.31n 0 10.25n 0 10.31n {vdd})
rd2 d2_src d2 1k
vamp2 amp2_src 0 pwl(0.00n {vdd} 4.25n {vdd} 4.31n 0 8.25n 0 8.31n {vdd} 10.25n {vdd} 10.31n 0)
ramp2 amp2_src amp2 1k
vrun2_1 run2_1_src 0 pwl(0.00n 0 4.25n 0 4.31n {vdd} 8.25n {vdd} 8.31n 0 12.25n 0 12.31n {vdd})
rrun2_1 run2_1_src run2_1 1k
vrun2_2 run2_2_src 0 pwl(0.00n 0 4.25n 0 4.31n {vdd} 8.25n {vdd} 8.31n 0)
rrun2_2 run2_2_src run2_2 1k
vrun2_3 run2_3_src 0 pwl(0.00n 0 6.25n 0 6.31n {vdd} 8.25n {vdd} 8.31n 0)
rrun2_3 run2_3_src run2_3 1k
vrun2_4 run2_4_src 0 pwl(0.00n 0 6.25n 0 6.31n {vdd} 8.25n {vdd} 8.31n 0)
rrun2_4 run2_4_src run2_4 1k
vd3 d3_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 6.75n {vdd} 6.81n 0)
rd3 d3_src d3 1k
vamp3 amp3_src 0 pwl(0.00n {vdd} 4.75n {vdd} 4.81n 0 6.75n 0 6.81n {vdd} 10.75n {vdd} 10.81n 0)
ramp3 amp3_src amp3 1k
vrun3_1 run3_1_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 6.75n {vdd} 6.81n 0 10.75n 0 10.81n {vdd})
rrun3_1 run3_1_src run3_1 1k
vrun3_2 run3_2_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 6.75n {vdd} 6.81n 0 12.75n 0 12.81n {vdd})
rrun3_2 run3_2_src run3_2 1k
vrun3_3 run3_3_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 6.75n {vdd} 6.81n 0)
rrun3_3 run3_3_src run3_3 1k
vrun3_4 run3_4_src 0 pwl(0.00n 0)
rrun3_4 run3_4_src run3_4 1k

* lane slice, equalisation off
rac0 ac0 vss 1k
rac1 ac1 vss 1k
rac2 ac2 vss 1k
rpc0 pc0 vss 1k
rpc1 pc1 vss 1k
xpre0 d0 amp0 run0_1 run0_2 run0_3 run0_4 ckt0 ckt270 ac0 ac1 ac2 pc0 pc1 gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3 vdd vss predrv
xpre1 d1 amp1 run1_1 run1_2 run1_3 run1_4 ckt90 ckt0 ac0 ac1 ac2 pc0 pc1 gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3 vdd vss predrv
xpre2 d2 amp2 run2_1 run2_2 run2_3 run2_4 ckt180 ckt90 ac0 ac1 ac2 pc0 pc1 gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3 vdd vss predrv
xpre3 d3 amp3 run3_1 run3_2 run3_3 run3_4 ckt270 ckt180 ac0 ac1 ac2 pc0 pc1 gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3 vdd vss predrv
xdrv gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3 gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3 gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3 gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3 pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pad vdd vss drvout
xpad pad vdd vss pad
xinput pad vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xterm pad vdd term

* The pad starts at the terminated level, to avoid a false operating point below ground.
.nodeset v(pad)={vdd}
.options klu
.tran 10p 14.75n

* Overlap is the time the old unit's segment 3 gate crosses VDD/2 as it lets go, less the time
* the new unit's gate crosses it as it takes over.

* runs of ones
.meas tran off_ones5 when v(gp0_3)={vdd / 2} rise=1 td=4.50n
.meas tran on_ones5 when v(gp1_3)={vdd / 2} fall=1 td=4.50n
.meas tran overlap_ones5_ps param='1e12 * (off_ones5 - on_ones5)'
.meas tran off_ones6 when v(gp1_3)={vdd / 2} rise=1 td=5.00n
.meas tran on_ones6 when v(gp2_3)={vdd / 2} fall=1 td=5.00n
.meas tran overlap_ones6_ps param='1e12 * (off_ones6 - on_ones6)'
.meas tran off_ones7 when v(gp2_3)={vdd / 2} rise=1 td=5.50n
.meas tran on_ones7 when v(gp3_3)={vdd / 2} fall=1 td=5.50n
.meas tran overlap_ones7_ps param='1e12 * (off_ones7 - on_ones7)'
.meas tran off_ones8 when v(gp3_3)={vdd / 2} rise=1 td=6.00n
.meas tran on_ones8 when v(gp0_3)={vdd / 2} fall=1 td=6.00n
.meas tran overlap_ones8_ps param='1e12 * (off_ones8 - on_ones8)'
.meas tran off_ones9 when v(gp0_3)={vdd / 2} rise=1 td=6.50n
.meas tran on_ones9 when v(gp1_3)={vdd / 2} fall=1 td=6.50n
.meas tran overlap_ones9_ps param='1e12 * (off_ones9 - on_ones9)'
.meas tran off_ones22 when v(gp1_3)={vdd / 2} rise=1 td=13.00n
.meas tran on_ones22 when v(gp2_3)={vdd / 2} fall=1 td=13.00n
.meas tran overlap_ones22_ps param='1e12 * (off_ones22 - on_ones22)'

* runs of zeros
.meas tran off_zeros11 when v(gn2_3)={vdd / 2} fall=1 td=7.50n
.meas tran on_zeros11 when v(gn3_3)={vdd / 2} rise=1 td=7.50n
.meas tran overlap_zeros11_ps param='1e12 * (off_zeros11 - on_zeros11)'
.meas tran off_zeros12 when v(gn3_3)={vdd / 2} fall=1 td=8.00n
.meas tran on_zeros12 when v(gn0_3)={vdd / 2} rise=1 td=8.00n
.meas tran overlap_zeros12_ps param='1e12 * (off_zeros12 - on_zeros12)'
.meas tran off_zeros13 when v(gn0_3)={vdd / 2} fall=1 td=8.50n
.meas tran on_zeros13 when v(gn1_3)={vdd / 2} rise=1 td=8.50n
.meas tran overlap_zeros13_ps param='1e12 * (off_zeros13 - on_zeros13)'
.meas tran off_zeros14 when v(gn1_3)={vdd / 2} fall=1 td=9.00n
.meas tran on_zeros14 when v(gn2_3)={vdd / 2} rise=1 td=9.00n
.meas tran overlap_zeros14_ps param='1e12 * (off_zeros14 - on_zeros14)'
.meas tran off_zeros15 when v(gn2_3)={vdd / 2} fall=1 td=9.50n
.meas tran on_zeros15 when v(gn3_3)={vdd / 2} rise=1 td=9.50n
.meas tran overlap_zeros15_ps param='1e12 * (off_zeros15 - on_zeros15)'
.meas tran off_zeros20 when v(gn3_3)={vdd / 2} fall=1 td=12.00n
.meas tran on_zeros20 when v(gn0_3)={vdd / 2} rise=1 td=12.00n
.meas tran overlap_zeros20_ps param='1e12 * (off_zeros20 - on_zeros20)'

* falling pad edges
.meas tran off_fall10 when v(gp1_3)={vdd / 2} rise=1 td=7.00n
.meas tran on_fall10 when v(gn2_3)={vdd / 2} rise=1 td=7.00n
.meas tran overlap_fall10_ps param='1e12 * (off_fall10 - on_fall10)'
.meas tran off_fall17 when v(gp0_3)={vdd / 2} rise=1 td=10.50n
.meas tran on_fall17 when v(gn1_3)={vdd / 2} rise=1 td=10.50n
.meas tran overlap_fall17_ps param='1e12 * (off_fall17 - on_fall17)'
.meas tran off_fall19 when v(gp2_3)={vdd / 2} rise=1 td=11.50n
.meas tran on_fall19 when v(gn3_3)={vdd / 2} rise=1 td=11.50n
.meas tran overlap_fall19_ps param='1e12 * (off_fall19 - on_fall19)'
.meas tran off_fall23 when v(gp2_3)={vdd / 2} rise=1 td=13.50n
.meas tran on_fall23 when v(gn3_3)={vdd / 2} rise=1 td=13.50n
.meas tran overlap_fall23_ps param='1e12 * (off_fall23 - on_fall23)'

* rising pad edges
.meas tran off_rise16 when v(gn3_3)={vdd / 2} fall=1 td=10.00n
.meas tran on_rise16 when v(gp0_3)={vdd / 2} fall=1 td=10.00n
.meas tran overlap_rise16_ps param='1e12 * (off_rise16 - on_rise16)'
.meas tran off_rise18 when v(gn1_3)={vdd / 2} fall=1 td=11.00n
.meas tran on_rise18 when v(gp2_3)={vdd / 2} fall=1 td=11.00n
.meas tran overlap_rise18_ps param='1e12 * (off_rise18 - on_rise18)'
.meas tran off_rise21 when v(gn0_3)={vdd / 2} fall=1 td=12.50n
.meas tran on_rise21 when v(gp1_3)={vdd / 2} fall=1 td=12.50n
.meas tran overlap_rise21_ps param='1e12 * (off_rise21 - on_rise21)'

* figures
.meas tran handover_ones_min_ps param='min(min(overlap_ones5_ps, min(overlap_ones6_ps, overlap_ones7_ps)), min(overlap_ones8_ps, min(overlap_ones9_ps, overlap_ones22_ps)))'
.meas tran handover_ones_max_ps param='max(max(overlap_ones5_ps, max(overlap_ones6_ps, overlap_ones7_ps)), max(overlap_ones8_ps, max(overlap_ones9_ps, overlap_ones22_ps)))'
.meas tran handover_zeros_min_ps param='min(min(overlap_zeros11_ps, min(overlap_zeros12_ps, overlap_zeros13_ps)), min(overlap_zeros14_ps, min(overlap_zeros15_ps, overlap_zeros20_ps)))'
.meas tran handover_zeros_max_ps param='max(max(overlap_zeros11_ps, max(overlap_zeros12_ps, overlap_zeros13_ps)), max(overlap_zeros14_ps, max(overlap_zeros15_ps, overlap_zeros20_ps)))'
.meas tran handover_fall_min_ps param='min(min(overlap_fall10_ps, overlap_fall17_ps), min(overlap_fall19_ps, overlap_fall23_ps))'
.meas tran handover_fall_max_ps param='max(max(overlap_fall10_ps, overlap_fall17_ps), max(overlap_fall19_ps, overlap_fall23_ps))'
.meas tran handover_rise_min_ps param='min(overlap_rise16_ps, min(overlap_rise18_ps, overlap_rise21_ps))'
.meas tran handover_rise_max_ps param='max(overlap_rise16_ps, max(overlap_rise18_ps, overlap_rise21_ps))'
.meas tran handover_overlap_min_ps param='min(min(handover_ones_min_ps, handover_zeros_min_ps), min(handover_fall_min_ps, handover_rise_min_ps))'
.meas tran handover_overlap_max_ps param='max(max(handover_ones_max_ps, handover_zeros_max_ps), max(handover_fall_max_ps, handover_rise_max_ps))'

.end
