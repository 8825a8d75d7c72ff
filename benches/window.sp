* Eisq unit windows against their data on the delayed phases

* supplies
vtx vdd_tx 0 {vdd}
vterm vdd_term 0 {vdd}
vhi bench_hi 0 {vdd}
vlo bench_lo 0 0

* Raised-cosine bench edges over 80 ps, with the half-way instants and the 10 to 90 % time
* of the 60 ps ramps they replace, and no breakpoints
.param edge=80p
.func since(t, start, period) {max(t - start, 0) - period * floor(max(t - start, 0) / period)}
.func level(t, start, high, period) {min(since(t, start, period) / edge, 1) - min(max((since(t, start, period) - high) / edge, 0), 1)}
.func wave(t, start, high, period) {vdd * (0.5 - 0.5 * cos(3.141592653589793 * level(t, start, high, period)))}

* bench phases, 500 MHz, through 50 ohm
bck0 ck0_src 0 v = wave(time, 1990p, 1000p, 2000p)
rck0 ck0_src ck0 50
bck45 ck45_src 0 v = wave(time, 2240p, 1000p, 2000p)
rck45 ck45_src ck45 50
bck90 ck90_src 0 v = wave(time, 2490p, 1000p, 2000p)
rck90 ck90_src ck90 50
bck135 ck135_src 0 v = wave(time, 2740p, 1000p, 2000p)
rck135 ck135_src ck135 50
bck180 ck180_src 0 v = wave(time, 2990p, 1000p, 2000p)
rck180 ck180_src ck180 50
bck225 ck225_src 0 v = wave(time, 3240p, 1000p, 2000p)
rck225 ck225_src ck225 50
bck270 ck270_src 0 v = wave(time, 3490p, 1000p, 2000p)
rck270 ck270_src ck270 50
bck315 ck315_src 0 v = wave(time, 3740p, 1000p, 2000p)
rck315 ck315_src ck315 50

* DQ launch delay at select 0 and fine code 108, each buffer on the phase one position early
xdckb0 ck315 dck0 vdd_tx 0 clkbuf
xdckb45 ck0 dck45 vdd_tx 0 clkbuf
xdckb90 ck45 dck90 vdd_tx 0 clkbuf
xdckb135 ck90 dck135 vdd_tx 0 clkbuf
xdckb180 ck135 dck180 vdd_tx 0 clkbuf
xdckb225 ck180 dck225 vdd_tx 0 clkbuf
xdckb270 ck225 dck270 vdd_tx 0 clkbuf
xdckb315 ck270 dck315 vdd_tx 0 clkbuf
xdsel dck0 dck45 dck90 dck135 dck180 dck225 dck270 dck315 bench_lo bench_lo da0 da1 da2 da3 db0 db1 db2 db3 vdd_tx 0 dqssel
xddly0 da0 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd0 vdd_tx 0 dqsdly
xdbuf0 dd0 dk0 vdd_tx 0 clkbuf
xddly1 da1 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd1 vdd_tx 0 dqsdly
xdbuf1 dd1 dk1 vdd_tx 0 clkbuf
xddly2 da2 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd2 vdd_tx 0 dqsdly
xdbuf2 dd2 dk2 vdd_tx 0 clkbuf
xddly3 da3 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd3 vdd_tx 0 dqsdly
xdbuf3 dd3 dk3 vdd_tx 0 clkbuf

* reset released between delayed ck180 edges at every corner
vrst rstn_src 0 pwl(0 0 5.37n 0 5.43n {vdd})
rrst rstn_src rstn 1k

* Change the words every 4 ns from 7.8 ns, away from every corner's ckw0 edge. Each bit
* repeats with its own period, so the streams carry runs of one to four ones and zeros.
bd0 d0_src 0 v = wave(time, 7760p, 4000p, 8000p)
rd0 d0_src d0 200
bd1 d1_src 0 v = wave(time, 7760p, 4000p, 12000p)
rd1 d1_src d1 200
bd2 d2_src 0 v = wave(time, 11760p, 8000p, 16000p)
rd2 d2_src d2 200
bd3 d3_src 0 v = wave(time, 7760p, 12000p, 20000p)
rd3 d3_src d3 200
bd4 d4_src 0 v = wave(time, 15760p, 8000p, 12000p)
rd4 d4_src d4 200
bd5 d5_src 0 v = wave(time, 11760p, 4000p, 8000p)
rd5 d5_src d5 200
bd6 d6_src 0 v = wave(time, 7760p, 16000p, 28000p)
rd6 d6_src d6 200
bd7 d7_src 0 v = wave(time, 19760p, 4000p, 16000p)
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

.options reltol=1e-3 klu

* keep only what the post script reads, so that the run holds little memory
.save v(xpre0.openup) v(xpre0.opendown) v(q0) v(xpre0.dbar) v(xpre0.down3) v(amp0) v(run0_1) v(run0_2) v(run0_3) v(run0_4) v(xpre1.openup) v(xpre1.opendown) v(q1) v(xpre1.dbar) v(xpre1.down3) v(amp1) v(run1_1) v(run1_2) v(run1_3) v(run1_4) v(xpre2.openup) v(xpre2.opendown) v(q2) v(xpre2.dbar) v(xpre2.down3) v(amp2) v(run2_1) v(run2_2) v(run2_3) v(run2_4) v(xpre3.openup) v(xpre3.opendown) v(q3) v(xpre3.dbar) v(xpre3.down3) v(amp3) v(run3_1) v(run3_2) v(run3_3) v(run3_4) v(ckw0) v(dq_tx)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 52n 0 20p
wrdata window.dat v(xpre0.openup) v(xpre0.opendown) v(q0) v(xpre0.dbar) v(xpre0.down3) v(amp0) v(run0_1) v(run0_2) v(run0_3) v(run0_4) v(xpre1.openup) v(xpre1.opendown) v(q1) v(xpre1.dbar) v(xpre1.down3) v(amp1) v(run1_1) v(run1_2) v(run1_3) v(run1_4) v(xpre2.openup) v(xpre2.opendown) v(q2) v(xpre2.dbar) v(xpre2.down3) v(amp2) v(run2_1) v(run2_2) v(run2_3) v(run2_4) v(xpre3.openup) v(xpre3.opendown) v(q3) v(xpre3.dbar) v(xpre3.down3) v(amp3) v(run3_1) v(run3_2) v(run3_3) v(run3_4) v(ckw0) v(dq_tx)
quit
.endc
.end
