* R3 strobe timing against the data VREF code
vsup vdd_dqs 0 {vdd}
vrx vdd_rx 0 {vdd}
vterm vdd_term 0 {vdd}
vlogic vdd_logic 0 {vdd}

* start the 1 GHz near-sine strobe at its mean, so the receiver's filter starts settled
vtoggle dqs_src 0 sin({vdd/2} 0.4 1g 0)
rdqs_src dqs_src dqs 48
xterm_dqs dqs vdd_term term
xcdram_dqs dqs 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* send 32 bits of PRBS7 at 2 Gb/s, with edges 0.25 UI from the slicer clocks
vdq_src dq_src 0 pwl(0 {vdd} 0.95n {vdd} 1.01n 0 2.45n 0 2.51n {vdd} 4.45n {vdd} 4.51n 0 5.45n 0 5.51n {vdd}
+ 5.95n {vdd} 6.01n 0 7.45n 0 7.51n {vdd} 7.95n {vdd} 8.01n 0 8.45n 0 8.51n {vdd} 9.45n {vdd} 9.51n 0
+ 10.45n 0 10.51n {vdd} 11.95n {vdd} 12.01n 0 12.45n 0 12.51n {vdd} 12.95n {vdd} 13.01n 0 13.45n 0 13.51n {vdd}
+ 13.95n {vdd} 14.01n 0 14.95n 0 15.01n {vdd})
rdq_src dq_src dq 48
xterm_dq dq vdd_term term
xcdram_dq dq 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* set the data VREF code from the control loop
.param code=0
vc0 c0_src 0 {vdd*(code-2*floor(code/2))}
vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc0 c0_src code0 1k
rc1 c1_src code1 1k
rc2 c2_src code2 1k
rc3 c3_src code3 1k
rc4 c4_src code4 1k
rc5 c5_src code5 1k

* clock both slicers from dqsrx against the data VREF
xrx dqs clke clko vdd_dqs 0 dqsrx
xvref code0 code1 code2 code3 code4 code5 vref vdd_rx 0 vref
xsle dq vref clke qe qeb vdd_rx 0 slicer
xslo dq vref clko qo qob vdd_rx 0 slicer
xqe_n qe_y qe 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqe_p qe_y qe vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xqo_n qo_y qo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqo_p qo_y qo vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.options method=gear reltol=1e-3
.tran 1p 16n 0 5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach value 0 16 32 48 63
  alterparam code = $value
  reset
  run
  wrdata r3_code$value v(dqs) v(clke) v(clko) v(vref)
  echo "r3: VREF code $value done"
end
quit
.endc
.end
