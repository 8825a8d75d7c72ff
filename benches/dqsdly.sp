* dqsdly delay against code
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* drive a 500 MHz clock through 100 ohm
vck ck_src 0 pulse(0 {vdd} 1n 60p 60p 0.94n 2n)
rck ck_src in 100

* count through the codes, one every 6 ns, each set 0.5 ns after the first rising edge of its window
vc0 c0_src 0 pulse(0 {vdd} 7.47n 60p 60p 5.94n 12n)
rc0 c0_src code0 1k
vc1 c1_src 0 pulse(0 {vdd} 13.47n 60p 60p 11.94n 24n)
rc1 c1_src code1 1k
vc2 c2_src 0 pulse(0 {vdd} 25.47n 60p 60p 23.94n 48n)
rc2 c2_src code2 1k
vc3 c3_src 0 pulse(0 {vdd} 49.47n 60p 60p 47.94n 96n)
rc3 c3_src code3 1k
vc4 c4_src 0 pulse(0 {vdd} 97.47n 60p 60p 95.94n 192n)
rc4 c4_src code4 1k
vc5 c5_src 0 pulse(0 {vdd} 193.47n 60p 60p 191.94n 384n)
rc5 c5_src code5 1k
vc6 c6_src 0 pulse(0 {vdd} 385.47n 60p 60p 383.94n 768n)
rc6 c6_src code6 1k

* load the block with two predrv window inputs
xdly in code0 code1 code2 code3 code4 code5 code6 out vdd 0 dqsdly
xload1n y1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1p y1 out vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2n y2 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2p y2 out vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=gear reltol=1e-3
.tran 1p 769n 0 4p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dqsdly.dat v(in) v(out)
quit
.endc
.end
