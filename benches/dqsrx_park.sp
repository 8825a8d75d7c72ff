* dqsrx from a parked strobe
vsup vdd_dqs 0 {vdd}
vrx vdd_rx 0 {vdd}
vterm vdd_term 0 {vdd}
vlogic vdd_logic 0 {vdd}

* park the strobe at VDD, then toggle it as a 1 GHz near-sine from 10 ns, through 48 ohm
vpark dqs_park 0 pwl(0 {vdd} 10n {vdd} 10.06n {vdd/2})
vtoggle dqs_src dqs_park sin(0 0.4 1g 10.06n)
rsrc dqs_src dqs 48

* terminate the far-end pin and add the DRAM input
xterm dqs vdd_term term
xcdram dqs 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock both slicers, each loaded by a logic input
xrx dqs clke clko vdd_dqs 0 dqsrx
vdq dq 0 {vdd*0.75+0.05}
vvref vref 0 {vdd*0.75}
xsle dq vref clke qe qeb vdd_rx 0 slicer
xslo dq vref clko qo qob vdd_rx 0 slicer
xqe_n qe_y qe 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqe_p qe_y qe vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xqo_n qo_y qo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqo_p qo_y qo vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.options method=gear reltol=1e-3
.tran 1p 110n 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dqsrx_park.dat v(dqs) v(clke) v(clko) v(xrx.mean)
quit
.endc
.end
