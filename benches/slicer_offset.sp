* slicer input offset
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* clock at 1 GHz through 50 ohm, 48 evaluations from 1 ns
vck ck_src 0 pulse(0 {vdd} 1n 60p 60p 0.44n 1n)
rck ck_src clk 50

* ramp the difference from -24 to +24 mV over the 48 evaluations, common mode 1.35 V
vinp inp_src 0 pwl(0 1.338 49n 1.362)
vinn inn_src 0 pwl(0 1.362 49n 1.338)
rinp inp_src inp 24
rinn inn_src inn 24

xslicer inp inn clk q qb vdd 0 slicer
xq_n q_y q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq_p q_y q vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xqb_n qb_y qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqb_p qb_y qb vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.options method=gear reltol=1e-3
.tran 1p 49n 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata slicer_offset.dat v(clk) v(q) v(qb) v(inp) v(inn)
quit
.endc
.end
