* Phase-tap falling edges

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
* Each slice has its own buffers, as in the lane, where a buffer drives the window inputs of one
* predrv. The phcode 3 taps load wa by an amount that follows the run flags, and a shared buffer
* would pass that onto the phcode 0 edges.
vck0 ck0_src 0 pulse(0 {vdd} 0.00n 60p 60p 940p 2n)
rck0 ck0_src ck0 50
xckb0_ph0 ck0 ckt0_ph0 vdd vss clkbuf
xckb0_ph3 ck0 ckt0_ph3 vdd vss clkbuf
vck90 ck90_src 0 pulse(0 {vdd} 0.50n 60p 60p 940p 2n)
rck90 ck90_src ck90 50
xckb90_ph0 ck90 ckt90_ph0 vdd vss clkbuf
xckb90_ph3 ck90 ckt90_ph3 vdd vss clkbuf
vck180 ck180_src 0 pulse(0 {vdd} 1.00n 60p 60p 940p 2n)
rck180 ck180_src ck180 50
xckb180_ph0 ck180 ckt180_ph0 vdd vss clkbuf
xckb180_ph3 ck180 ckt180_ph3 vdd vss clkbuf
vck270 ck270_src 0 pulse(0 {vdd} 1.50n 60p 60p 940p 2n)
rck270 ck270_src ck270 50
xckb270_ph0 ck270 ckt270_ph0 vdd vss clkbuf
xckb270_ph3 ck270 ckt270_ph3 vdd vss clkbuf

* bits 0 0 0 0 1 0 1 1 0 1 1 1 0 1 1 1 1 0 0 0, with their flags, 1.5 UI ahead of each window
vd0 d0_src 0 pwl(0.00n 0 3.25n 0 3.31n {vdd} 5.25n {vdd} 5.31n 0 9.25n 0 9.31n {vdd})
rd0 d0_src d0 1k
vamp0 amp0_src 0 pwl(0.00n 0)
ramp0 amp0_src amp0 1k
vrun0_1 run0_1_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd})
rrun0_1 run0_1_src run0_1 1k
vrun0_2 run0_2_src 0 pwl(0.00n 0 5.25n 0 5.31n {vdd})
rrun0_2 run0_2_src run0_2 1k
vrun0_3 run0_3_src 0 pwl(0.00n 0 7.25n 0 7.31n {vdd})
rrun0_3 run0_3_src run0_3 1k
vrun0_4 run0_4_src 0 pwl(0.00n 0)
rrun0_4 run0_4_src run0_4 1k
vd1 d1_src 0 pwl(0.00n 0 5.75n 0 5.81n {vdd} 9.75n {vdd} 9.81n 0)
rd1 d1_src d1 1k
vamp1 amp1_src 0 pwl(0.00n {vdd} 3.75n {vdd} 3.81n 0)
ramp1 amp1_src amp1 1k
vrun1_1 run1_1_src 0 pwl(0.00n 0 3.75n 0 3.81n {vdd} 5.75n {vdd} 5.81n 0 9.75n 0 9.81n {vdd})
rrun1_1 run1_1_src run1_1 1k
vrun1_2 run1_2_src 0 pwl(0.00n 0 9.75n 0 9.81n {vdd})
rrun1_2 run1_2_src run1_2 1k
vrun1_3 run1_3_src 0 pwl(0.00n 0 9.75n 0 9.81n {vdd})
rrun1_3 run1_3_src run1_3 1k
vrun1_4 run1_4_src 0 pwl(0.00n 0 9.75n 0 9.81n {vdd})
rrun1_4 run1_4_src run1_4 1k
vd2 d2_src 0 pwl(0.00n 0 4.25n 0 4.31n {vdd} 10.25n {vdd} 10.31n 0)
rd2 d2_src d2 1k
vamp2 amp2_src 0 pwl(0.00n {vdd} 4.25n {vdd} 4.31n 0 10.25n 0 10.31n {vdd})
ramp2 amp2_src amp2 1k
vrun2_1 run2_1_src 0 pwl(0.00n 0 6.25n 0 6.31n {vdd} 10.25n {vdd} 10.31n 0)
rrun2_1 run2_1_src run2_1 1k
vrun2_2 run2_2_src 0 pwl(0.00n 0)
rrun2_2 run2_2_src run2_2 1k
vrun2_3 run2_3_src 0 pwl(0.00n 0)
rrun2_3 run2_3_src run2_3 1k
vrun2_4 run2_4_src 0 pwl(0.00n 0)
rrun2_4 run2_4_src run2_4 1k
vd3 d3_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 10.75n {vdd} 10.81n 0)
rd3 d3_src d3 1k
vamp3 amp3_src 0 pwl(0.00n {vdd} 4.75n {vdd} 4.81n 0 10.75n 0 10.81n {vdd})
ramp3 amp3_src amp3 1k
vrun3_1 run3_1_src 0 pwl(0.00n 0 4.75n 0 4.81n {vdd} 10.75n {vdd} 10.81n 0)
rrun3_1 run3_1_src run3_1 1k
vrun3_2 run3_2_src 0 pwl(0.00n 0 6.75n 0 6.81n {vdd} 10.75n {vdd} 10.81n 0)
rrun3_2 run3_2_src run3_2 1k
vrun3_3 run3_3_src 0 pwl(0.00n 0)
rrun3_3 run3_3_src run3_3 1k
vrun3_4 run3_4_src 0 pwl(0.00n 0)
rrun3_4 run3_4_src run3_4 1k

* lane slice at phcode 0
rac0_ph0 ac0_ph0 vss 1k
rac1_ph0 ac1_ph0 vss 1k
rac2_ph0 ac2_ph0 vss 1k
rpc0_ph0 pc0_ph0 vss 1k
rpc1_ph0 pc1_ph0 vss 1k
xpre0_ph0 d0 amp0 run0_1 run0_2 run0_3 run0_4 ckt0_ph0 ckt270_ph0 ac0_ph0 ac1_ph0 ac2_ph0 pc0_ph0 pc1_ph0 gp0_0_ph0 gp0_1_ph0 gp0_2_ph0 gp0_3_ph0 gn0_0_ph0 gn0_1_ph0 gn0_2_ph0 gn0_3_ph0 vdd vss predrv
xpre1_ph0 d1 amp1 run1_1 run1_2 run1_3 run1_4 ckt90_ph0 ckt0_ph0 ac0_ph0 ac1_ph0 ac2_ph0 pc0_ph0 pc1_ph0 gp1_0_ph0 gp1_1_ph0 gp1_2_ph0 gp1_3_ph0 gn1_0_ph0 gn1_1_ph0 gn1_2_ph0 gn1_3_ph0 vdd vss predrv
xpre2_ph0 d2 amp2 run2_1 run2_2 run2_3 run2_4 ckt180_ph0 ckt90_ph0 ac0_ph0 ac1_ph0 ac2_ph0 pc0_ph0 pc1_ph0 gp2_0_ph0 gp2_1_ph0 gp2_2_ph0 gp2_3_ph0 gn2_0_ph0 gn2_1_ph0 gn2_2_ph0 gn2_3_ph0 vdd vss predrv
xpre3_ph0 d3 amp3 run3_1 run3_2 run3_3 run3_4 ckt270_ph0 ckt180_ph0 ac0_ph0 ac1_ph0 ac2_ph0 pc0_ph0 pc1_ph0 gp3_0_ph0 gp3_1_ph0 gp3_2_ph0 gp3_3_ph0 gn3_0_ph0 gn3_1_ph0 gn3_2_ph0 gn3_3_ph0 vdd vss predrv
xdrv_ph0 gp0_0_ph0 gp0_1_ph0 gp0_2_ph0 gp0_3_ph0 gn0_0_ph0 gn0_1_ph0 gn0_2_ph0 gn0_3_ph0 gp1_0_ph0 gp1_1_ph0 gp1_2_ph0 gp1_3_ph0 gn1_0_ph0 gn1_1_ph0 gn1_2_ph0 gn1_3_ph0 gp2_0_ph0 gp2_1_ph0 gp2_2_ph0 gp2_3_ph0 gn2_0_ph0 gn2_1_ph0 gn2_2_ph0 gn2_3_ph0 gp3_0_ph0 gp3_1_ph0 gp3_2_ph0 gp3_3_ph0 gn3_0_ph0 gn3_1_ph0 gn3_2_ph0 gn3_3_ph0 pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pad_ph0 vdd vss drvout
xpad_ph0 pad_ph0 vdd vss pad
xinput_ph0 pad_ph0 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xterm_ph0 pad_ph0 vdd term

* lane slice at phcode 3
rac0_ph3 ac0_ph3 vss 1k
rac1_ph3 ac1_ph3 vss 1k
rac2_ph3 ac2_ph3 vss 1k
rpc0_ph3 pc0_ph3 vdd 1k
rpc1_ph3 pc1_ph3 vdd 1k
xpre0_ph3 d0 amp0 run0_1 run0_2 run0_3 run0_4 ckt0_ph3 ckt270_ph3 ac0_ph3 ac1_ph3 ac2_ph3 pc0_ph3 pc1_ph3 gp0_0_ph3 gp0_1_ph3 gp0_2_ph3 gp0_3_ph3 gn0_0_ph3 gn0_1_ph3 gn0_2_ph3 gn0_3_ph3 vdd vss predrv
xpre1_ph3 d1 amp1 run1_1 run1_2 run1_3 run1_4 ckt90_ph3 ckt0_ph3 ac0_ph3 ac1_ph3 ac2_ph3 pc0_ph3 pc1_ph3 gp1_0_ph3 gp1_1_ph3 gp1_2_ph3 gp1_3_ph3 gn1_0_ph3 gn1_1_ph3 gn1_2_ph3 gn1_3_ph3 vdd vss predrv
xpre2_ph3 d2 amp2 run2_1 run2_2 run2_3 run2_4 ckt180_ph3 ckt90_ph3 ac0_ph3 ac1_ph3 ac2_ph3 pc0_ph3 pc1_ph3 gp2_0_ph3 gp2_1_ph3 gp2_2_ph3 gp2_3_ph3 gn2_0_ph3 gn2_1_ph3 gn2_2_ph3 gn2_3_ph3 vdd vss predrv
xpre3_ph3 d3 amp3 run3_1 run3_2 run3_3 run3_4 ckt270_ph3 ckt180_ph3 ac0_ph3 ac1_ph3 ac2_ph3 pc0_ph3 pc1_ph3 gp3_0_ph3 gp3_1_ph3 gp3_2_ph3 gp3_3_ph3 gn3_0_ph3 gn3_1_ph3 gn3_2_ph3 gn3_3_ph3 vdd vss predrv
xdrv_ph3 gp0_0_ph3 gp0_1_ph3 gp0_2_ph3 gp0_3_ph3 gn0_0_ph3 gn0_1_ph3 gn0_2_ph3 gn0_3_ph3 gp1_0_ph3 gp1_1_ph3 gp1_2_ph3 gp1_3_ph3 gn1_0_ph3 gn1_1_ph3 gn1_2_ph3 gn1_3_ph3 gp2_0_ph3 gp2_1_ph3 gp2_2_ph3 gp2_3_ph3 gn2_0_ph3 gn2_1_ph3 gn2_2_ph3 gn2_3_ph3 gp3_0_ph3 gp3_1_ph3 gp3_2_ph3 gp3_3_ph3 gn3_0_ph3 gn3_1_ph3 gn3_2_ph3 gn3_3_ph3 pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pad_ph3 vdd vss drvout
xpad_ph3 pad_ph3 vdd vss pad
xinput_ph3 pad_ph3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xterm_ph3 pad_ph3 vdd term

* The pad starts at the terminated level, to avoid a false operating point below ground.
.nodeset v(pad_ph0)={vdd} v(pad_ph3)={vdd}
.options klu
.tran 10p 12.5n

* falling pad edges after runs of one to four ones, from the start of their bit
.meas tran fall_ph0_1 when v(pad_ph0)={0.75 * vdd} fall=1 td=4.50n
.meas tran delay_ph0_1_ps param='1e12 * (fall_ph0_1 - 4.50n)'
.meas tran fall_ph0_2 when v(pad_ph0)={0.75 * vdd} fall=1 td=6.00n
.meas tran delay_ph0_2_ps param='1e12 * (fall_ph0_2 - 6.00n)'
.meas tran fall_ph0_3 when v(pad_ph0)={0.75 * vdd} fall=1 td=8.00n
.meas tran delay_ph0_3_ps param='1e12 * (fall_ph0_3 - 8.00n)'
.meas tran fall_ph0_4 when v(pad_ph0)={0.75 * vdd} fall=1 td=10.50n
.meas tran delay_ph0_4_ps param='1e12 * (fall_ph0_4 - 10.50n)'
.meas tran fall_ph3_1 when v(pad_ph3)={0.75 * vdd} fall=1 td=4.50n
.meas tran delay_ph3_1_ps param='1e12 * (fall_ph3_1 - 4.50n)'
.meas tran fall_ph3_2 when v(pad_ph3)={0.75 * vdd} fall=1 td=6.00n
.meas tran delay_ph3_2_ps param='1e12 * (fall_ph3_2 - 6.00n)'
.meas tran fall_ph3_3 when v(pad_ph3)={0.75 * vdd} fall=1 td=8.00n
.meas tran delay_ph3_3_ps param='1e12 * (fall_ph3_3 - 8.00n)'
.meas tran fall_ph3_4 when v(pad_ph3)={0.75 * vdd} fall=1 td=10.50n
.meas tran delay_ph3_4_ps param='1e12 * (fall_ph3_4 - 10.50n)'

* figures
.meas tran fall_spread_ps param='max(max(delay_ph0_1_ps, delay_ph0_2_ps), max(delay_ph0_3_ps, delay_ph0_4_ps)) - min(min(delay_ph0_1_ps, delay_ph0_2_ps), min(delay_ph0_3_ps, delay_ph0_4_ps))'
.meas tran advance1_ps param='delay_ph0_1_ps - delay_ph3_1_ps'
.meas tran advance2_ps param='delay_ph0_2_ps - delay_ph3_2_ps'
.meas tran advance3_ps param='delay_ph0_3_ps - delay_ph3_3_ps'
.meas tran advance4_ps param='delay_ph0_4_ps - delay_ph3_4_ps'
.meas tran edge_shift_ps param='advance4_ps'
.meas tran single_one_advance_ratio param='advance1_ps / advance4_ps'

.end
