* vref settling after full-scale code steps
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* step every code bit together: code 0, then 63 from 20 ns, then 0 from 220 ns
vcode code_src 0 pwl(0 0 20n 0 20.06n {vdd} 220n {vdd} 220.06n 0)
rc0 code_src code0 1k
rc1 code_src code1 1k
rc2 code_src code2 1k
rc3 code_src code3 1k
rc4 code_src code4 1k
rc5 code_src code5 1k

* clock both slicers at 1 GHz on a 500 Mb/s DQ, so the tap carries their kickback
vck ck_src 0 pulse(0 {vdd} 0.3n 60p 60p 0.44n 1n)
rck ck_src clk 50
vdq dq_src 0 pulse({vdd-0.9} {vdd} 0.05n 60p 60p 0.94n 2n)
rdq dq_src dq 24

xvref code0 code1 code2 code3 code4 code5 vref vdd 0 vref
xsl1 dq vref clk q1 qb1 vdd 0 slicer
xsl2 dq vref clk q2 qb2 vdd 0 slicer
xq1_n q1_y q1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq1_p q1_y q1 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xq2_n q2_y q2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xq2_p q2_y q2 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.options method=gear reltol=1e-3
.tran 20p 420n 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata vref_settle.dat v(vref) v(clk)
quit
.endc
.end
