* slicer resolve time and polarity
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* clock at 1 GHz through 50 ohm, evaluating from 1 ns
vck ck_src 0 pulse(0 {vdd} 1n 60p 60p 0.44n 1n)
rck ck_src clk 50

* apply +10, -10, +10, -10, +1, -1, -1, +1 mV, each half a period before its evaluation
.param cm=1.2
vinp inp_src 0 pwl(0n {cm} 0.5n {cm} 0.56n {cm+0.005} 1.5n {cm+0.005} 1.56n {cm-0.005} 2.5n {cm-0.005}
+ 2.56n {cm+0.005} 3.5n {cm+0.005} 3.56n {cm-0.005} 4.5n {cm-0.005} 4.56n {cm+0.0005} 5.5n {cm+0.0005}
+ 5.56n {cm-0.0005} 7.5n {cm-0.0005} 7.56n {cm+0.0005})
vinn inn_src 0 pwl(0n {cm} 0.5n {cm} 0.56n {cm-0.005} 1.5n {cm-0.005} 1.56n {cm+0.005} 2.5n {cm+0.005}
+ 2.56n {cm-0.005} 3.5n {cm-0.005} 3.56n {cm+0.005} 4.5n {cm+0.005} 4.56n {cm-0.0005} 5.5n {cm-0.0005}
+ 5.56n {cm+0.0005} 7.5n {cm+0.0005} 7.56n {cm-0.0005})
rinp inp_src inp 24
rinn inn_src inn 24

* load each output with a logic input
xslicer inp inn clk q qb vdd 0 slicer
xq_n q_y q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq_p q_y q vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xqb_n qb_y qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_p qb_y qb vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.options method=gear reltol=1e-3
.tran 1p 9n 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach value 1.2 1.5
  alterparam cm = $value
  reset
  run
  wrdata slicer_cm$value v(clk) v(q) v(qb)
  echo "slicer: common mode $value V done"
end
quit
.endc
.end
