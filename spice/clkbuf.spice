* Clock phase buffer

.subckt clkbuf in out vdd vss

* input stage
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ 2.5 fF on the bench source (inverter_cin table)
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the NMOS for equal edges

* output stage
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 3 from the input stage into 40 to 55 fF
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges

* In front of dqssel it drives four mux legs. As the buffer stage after dqsdly it drives a
* predrv wa input (about 30 fF with the phase taps), a wb input, one div2 input or the strobe's
* dummy divider, and this wire.
cw_out out vss 15f $ wire estimate, phase line along the four units

.ends
