* Eisq unit windows against their data on the delayed phases

* supplies
vtx vdd_tx 0 {vdd}
vterm vdd_term 0 {vdd}
vhi bench_hi 0 {vdd}
vlo bench_lo 0 0

* bench phases, 500 MHz with 60 ps edges, through 50 ohm
vck0 ck0_src 0 pulse(0 {vdd} 2000p 60p 60p 940p 2n)
rck0 ck0_src ck0 50
vck45 ck45_src 0 pulse(0 {vdd} 2250p 60p 60p 940p 2n)
rck45 ck45_src ck45 50
vck90 ck90_src 0 pulse(0 {vdd} 2500p 60p 60p 940p 2n)
rck90 ck90_src ck90 50
vck135 ck135_src 0 pulse(0 {vdd} 2750p 60p 60p 940p 2n)
rck135 ck135_src ck135 50
vck180 ck180_src 0 pulse(0 {vdd} 3000p 60p 60p 940p 2n)
rck180 ck180_src ck180 50
vck225 ck225_src 0 pulse(0 {vdd} 3250p 60p 60p 940p 2n)
rck225 ck225_src ck225 50
vck270 ck270_src 0 pulse(0 {vdd} 3500p 60p 60p 940p 2n)
rck270 ck270_src ck270 50
vck315 ck315_src 0 pulse(0 {vdd} 3750p 60p 60p 940p 2n)
rck315 ck315_src ck315 50

* DQ launch delay at select 0 and fine code 64
xdckb0 ck0 dck0 vdd_tx 0 clkbuf
xdckb45 ck45 dck45 vdd_tx 0 clkbuf
xdckb90 ck90 dck90 vdd_tx 0 clkbuf
xdckb135 ck135 dck135 vdd_tx 0 clkbuf
xdckb180 ck180 dck180 vdd_tx 0 clkbuf
xdckb225 ck225 dck225 vdd_tx 0 clkbuf
xdckb270 ck270 dck270 vdd_tx 0 clkbuf
xdckb315 ck315 dck315 vdd_tx 0 clkbuf
xdsel dck0 dck45 dck90 dck135 dck180 dck225 dck270 dck315 bench_lo bench_lo da0 da1 da2 da3 db0 db1 db2 db3 vdd_tx 0 dqssel
xddly0 da0 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo bench_hi dd0 vdd_tx 0 dqsdly
xdbuf0 dd0 dk0 vdd_tx 0 clkbuf
xddly1 da1 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo bench_hi dd1 vdd_tx 0 dqsdly
xdbuf1 dd1 dk1 vdd_tx 0 clkbuf
xddly2 da2 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo bench_hi dd2 vdd_tx 0 dqsdly
xdbuf2 dd2 dk2 vdd_tx 0 clkbuf
xddly3 da3 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo bench_hi dd3 vdd_tx 0 dqsdly
xdbuf3 dd3 dk3 vdd_tx 0 clkbuf

* reset released between delayed ck180 edges at every corner
vrst rstn_src 0 pwl(0 0 5.37n 0 5.43n {vdd})
rrst rstn_src rstn 1k

* Change the words every 4 ns from 7.8 ns, away from every corner's ckw0 edge. Each bit
* repeats with its own period, so the streams carry runs of one to four ones and zeros.
vd0 d0_src 0 pulse(0 {vdd} 7770p 60p 60p 3940p 8n)
rd0 d0_src d0 200
vd1 d1_src 0 pulse(0 {vdd} 7770p 60p 60p 3940p 12n)
rd1 d1_src d1 200
vd2 d2_src 0 pulse(0 {vdd} 11770p 60p 60p 7940p 16n)
rd2 d2_src d2 200
vd3 d3_src 0 pulse(0 {vdd} 7770p 60p 60p 11940p 20n)
rd3 d3_src d3 200
vd4 d4_src 0 pulse(0 {vdd} 15770p 60p 60p 7940p 12n)
rd4 d4_src d4 200
vd5 d5_src 0 pulse(0 {vdd} 11770p 60p 60p 3940p 8n)
rd5 d5_src d5 200
vd6 d6_src 0 pulse(0 {vdd} 7770p 60p 60p 15940p 28n)
rd6 d6_src d6 200
vd7 d7_src 0 pulse(0 {vdd} 19770p 60p 60p 3940p 16n)
rd7 d7_src d7 200

* transmit path on the delayed phases, window phase 180 degrees
xdiv dk0 dk1 dk2 dk3 rstn ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 vdd_tx 0 div2
xword d0 d1 d2 d3 d4 d5 d6 d7 ckw0 w0 w1 w2 w3 w4 w5 w6 w7 vdd_tx 0 wordreg
xser0 w0 w4 ckw0 ckwb0 q0 vdd_tx 0 ser2
xser1 w1 w5 ckw1 ckwb1 q1 vdd_tx 0 ser2
xser2 w2 w6 ckw2 ckwb2 q2 vdd_tx 0 ser2
xser3 w3 w7 ckw3 ckwb3 q3 vdd_tx 0 ser2
xeq q0 q1 q2 q3 ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 amp0 amp1 amp2 amp3 run0_1 run0_2 run0_3 run0_4 run1_1 run1_2 run1_3 run1_4 run2_1 run2_2 run2_3 run2_4 run3_1 run3_2 run3_3 run3_4 vdd_tx 0 eqctl
xpre0 q0 amp0 run0_1 run0_2 run0_3 run0_4 dk2 dk1 bench_lo bench_lo bench_lo bench_lo bench_lo gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3 vdd_tx 0 predrv
xpre1 q1 amp1 run1_1 run1_2 run1_3 run1_4 dk3 dk2 bench_lo bench_lo bench_lo bench_lo bench_lo gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3 vdd_tx 0 predrv
xpre2 q2 amp2 run2_1 run2_2 run2_3 run2_4 dk0 dk3 bench_lo bench_lo bench_lo bench_lo bench_lo gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3 vdd_tx 0 predrv
xpre3 q3 amp3 run3_1 run3_2 run3_3 run3_4 dk1 dk0 bench_lo bench_lo bench_lo bench_lo bench_lo gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3 vdd_tx 0 predrv

* driver at ZQ code 26 on both sides, into the pad and a termination to VDD
rtie_pu0 pu0 bench_lo 1k
rtie_pub0 pub0 bench_hi 1k
rtie_pu1 pu1 bench_hi 1k
rtie_pub1 pub1 bench_lo 1k
rtie_pu2 pu2 bench_lo 1k
rtie_pub2 pub2 bench_hi 1k
rtie_pu3 pu3 bench_hi 1k
rtie_pub3 pub3 bench_lo 1k
rtie_pu4 pu4 bench_hi 1k
rtie_pub4 pub4 bench_lo 1k
rtie_pu5 pu5 bench_lo 1k
rtie_pub5 pub5 bench_hi 1k
rtie_pd0 pd0 bench_lo 1k
rtie_pdb0 pdb0 bench_hi 1k
rtie_pd1 pd1 bench_hi 1k
rtie_pdb1 pdb1 bench_lo 1k
rtie_pd2 pd2 bench_lo 1k
rtie_pdb2 pdb2 bench_hi 1k
rtie_pd3 pd3 bench_hi 1k
rtie_pdb3 pdb3 bench_lo 1k
rtie_pd4 pd4 bench_hi 1k
rtie_pdb4 pdb4 bench_lo 1k
rtie_pd5 pd5 bench_lo 1k
rtie_pdb5 pdb5 bench_hi 1k
xdrv gp0_0 gp0_1 gp0_2 gp0_3 gn0_0 gn0_1 gn0_2 gn0_3 gp1_0 gp1_1 gp1_2 gp1_3 gn1_0 gn1_1 gn1_2 gn1_3 gp2_0 gp2_1 gp2_2 gp2_3 gn2_0 gn2_1 gn2_2 gn2_3 gp3_0 gp3_1 gp3_2 gp3_3 gn3_0 gn3_1 gn3_2 gn3_3 pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5 pd0 pd1 pd2 pd3 pd4 pd5 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 dq_tx vdd_tx 0 drvout
xpad dq_tx vdd_tx 0 pad
xterm dq_tx vdd_term term

.options reltol=1e-3

* keep only what the post script reads, so that the run holds little memory
.save v(xpre0.openup) v(xpre0.opendown) v(q0) v(xpre0.dbar) v(xpre0.down3) v(amp0) v(run0_1) v(run0_2) v(run0_3) v(run0_4) v(xpre1.openup) v(xpre1.opendown) v(q1) v(xpre1.dbar) v(xpre1.down3) v(amp1) v(run1_1) v(run1_2) v(run1_3) v(run1_4) v(xpre2.openup) v(xpre2.opendown) v(q2) v(xpre2.dbar) v(xpre2.down3) v(amp2) v(run2_1) v(run2_2) v(run2_3) v(run2_4) v(xpre3.openup) v(xpre3.opendown) v(q3) v(xpre3.dbar) v(xpre3.down3) v(amp3) v(run3_1) v(run3_2) v(run3_3) v(run3_4) v(ckw0) v(dq_tx)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 52n 0 10p
wrdata window.dat v(xpre0.openup) v(xpre0.opendown) v(q0) v(xpre0.dbar) v(xpre0.down3) v(amp0) v(run0_1) v(run0_2) v(run0_3) v(run0_4) v(xpre1.openup) v(xpre1.opendown) v(q1) v(xpre1.dbar) v(xpre1.down3) v(amp1) v(run1_1) v(run1_2) v(run1_3) v(run1_4) v(xpre2.openup) v(xpre2.opendown) v(q2) v(xpre2.dbar) v(xpre2.down3) v(amp2) v(run2_1) v(run2_2) v(run2_3) v(run2_4) v(xpre3.openup) v(xpre3.opendown) v(q3) v(xpre3.dbar) v(xpre3.down3) v(amp3) v(run3_1) v(run3_2) v(run3_3) v(run3_4) v(ckw0) v(dq_tx)
quit
.endc
.end
