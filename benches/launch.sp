* Eisq launch path: DQ launch delay against the strobe launch at fixed codes

* DQ launch select 0 at fine code 108 on phases one position early, strobe coarse position 0 at
* fine codes 127, 77 and 0 in turn in one run, 4 ns each, every code's edges timed from 2 ns after
* it is set. Going down only turns load switches off, so the loads still on have been on since the
* start, as in a run of that code alone (a run going up left the odd instant at code 127 3.5 ps
* late, because loads switched on late had not settled)

* supplies
vtx vdd_tx 0 {vdd}
vdqs vdd_dqs 0 {vdd}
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

* DQ launch delay on the DQ transmit supply
* Each DQ clock buffer takes the phase 45 degrees early (0.5 UI), which the replica's 44 codes
* above the middle give back at tt. The strobe's fine range then splits about the replica so that
* fine codes 0 and 127 both stay in their supply and temperature bands.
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
xddly1 da1 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd1 vdd_tx 0 dqsdly
xddly2 da2 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd2 vdd_tx 0 dqsdly
xddly3 da3 bench_lo bench_lo bench_hi bench_hi bench_lo bench_hi bench_hi dd3 vdd_tx 0 dqsdly
xdbuf0 dd0 dk0 vdd_tx 0 clkbuf
xdbuf1 dd1 dk1 vdd_tx 0 clkbuf
xdbuf2 dd2 dk2 vdd_tx 0 clkbuf
xdbuf3 dd3 dk3 vdd_tx 0 clkbuf
vrst rstn_src 0 pwl(0 0 2.4n 0 2.46n {vdd})
rrst rstn_src rstn 1k
xdiv dk0 dk1 dk2 dk3 rstn ckw0 ckw1 ckw2 ckw3 ckwb0 ckwb1 ckwb2 ckwb3 vdd_tx 0 div2

* Leave the predrv gate outputs open. Only their window inputs load the phase buffers, and
* the gate drivers and drvout are the same build on both sides.
* DQ unit windows, data held as 1010
xdpre0 bench_hi bench_lo bench_lo bench_lo bench_lo bench_lo dk2 dk1 bench_lo bench_lo bench_lo bench_lo bench_lo dgp0_0 dgp0_1 dgp0_2 dgp0_3 dgn0_0 dgn0_1 dgn0_2 dgn0_3 vdd_tx 0 predrv
xdpre1 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo dk3 dk2 bench_lo bench_lo bench_lo bench_lo bench_lo dgp1_0 dgp1_1 dgp1_2 dgp1_3 dgn1_0 dgn1_1 dgn1_2 dgn1_3 vdd_tx 0 predrv
xdpre2 bench_hi bench_lo bench_lo bench_lo bench_lo bench_lo dk0 dk3 bench_lo bench_lo bench_lo bench_lo bench_lo dgp2_0 dgp2_1 dgp2_2 dgp2_3 dgn2_0 dgn2_1 dgn2_2 dgn2_3 vdd_tx 0 predrv
xdpre3 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo dk1 dk0 bench_lo bench_lo bench_lo bench_lo bench_lo dgp3_0 dgp3_1 dgp3_2 dgp3_3 dgn3_0 dgn3_1 dgn3_2 dgn3_3 vdd_tx 0 predrv

* strobe launch, the same chain with a divider held in reset as its dummy load
xsckb0 ck0 sck0 vdd_dqs 0 clkbuf
xsckb45 ck45 sck45 vdd_dqs 0 clkbuf
xsckb90 ck90 sck90 vdd_dqs 0 clkbuf
xsckb135 ck135 sck135 vdd_dqs 0 clkbuf
xsckb180 ck180 sck180 vdd_dqs 0 clkbuf
xsckb225 ck225 sck225 vdd_dqs 0 clkbuf
xsckb270 ck270 sck270 vdd_dqs 0 clkbuf
xsckb315 ck315 sck315 vdd_dqs 0 clkbuf
xssel sck0 sck45 sck90 sck135 sck180 sck225 sck270 sck315 bench_lo bench_lo sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd_dqs 0 dqssel
* fine code bits: 127 until 9 ns, 77 from 9 ns, 0 from 13 ns, each step 20 ps long
vfine0 fine0_src 0 pwl(0 {vdd} 9n {vdd} 9.02n {vdd} 13n {vdd} 13.02n 0)
rfine0 fine0_src fine0 1k
vfine1 fine1_src 0 pwl(0 {vdd} 9n {vdd} 9.02n 0 13n 0 13.02n 0)
rfine1 fine1_src fine1 1k
vfine2 fine2_src 0 pwl(0 {vdd} 9n {vdd} 9.02n {vdd} 13n {vdd} 13.02n 0)
rfine2 fine2_src fine2 1k
vfine3 fine3_src 0 pwl(0 {vdd} 9n {vdd} 9.02n {vdd} 13n {vdd} 13.02n 0)
rfine3 fine3_src fine3 1k
vfine4 fine4_src 0 pwl(0 {vdd} 9n {vdd} 9.02n 0 13n 0 13.02n 0)
rfine4 fine4_src fine4 1k
vfine5 fine5_src 0 pwl(0 {vdd} 9n {vdd} 9.02n 0 13n 0 13.02n 0)
rfine5 fine5_src fine5 1k
vfine6 fine6_src 0 pwl(0 {vdd} 9n {vdd} 9.02n {vdd} 13n {vdd} 13.02n 0)
rfine6 fine6_src fine6 1k
xsdly0 sa0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 sd0 vdd_dqs 0 dqsdly
xsdly1 sa1 fine0 fine1 fine2 fine3 fine4 fine5 fine6 sd1 vdd_dqs 0 dqsdly
xsdly2 sa2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 sd2 vdd_dqs 0 dqsdly
xsdly3 sa3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 sd3 vdd_dqs 0 dqsdly
xsbuf0 sd0 sk0 vdd_dqs 0 clkbuf
xsbuf1 sd1 sk1 vdd_dqs 0 clkbuf
xsbuf2 sd2 sk2 vdd_dqs 0 clkbuf
xsbuf3 sd3 sk3 vdd_dqs 0 clkbuf
xsdummy sk0 sk1 sk2 sk3 bench_lo sdw0 sdw1 sdw2 sdw3 sdwb0 sdwb1 sdwb2 sdwb3 vdd_dqs 0 div2

* strobe unit windows, data 1010
xspre0 bench_hi bench_lo bench_lo bench_lo bench_lo bench_lo sk2 sk1 bench_lo bench_lo bench_lo bench_lo bench_lo sgp0_0 sgp0_1 sgp0_2 sgp0_3 sgn0_0 sgn0_1 sgn0_2 sgn0_3 vdd_dqs 0 predrv
xspre1 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo sk3 sk2 bench_lo bench_lo bench_lo bench_lo bench_lo sgp1_0 sgp1_1 sgp1_2 sgp1_3 sgn1_0 sgn1_1 sgn1_2 sgn1_3 vdd_dqs 0 predrv
xspre2 bench_hi bench_lo bench_lo bench_lo bench_lo bench_lo sk0 sk3 bench_lo bench_lo bench_lo bench_lo bench_lo sgp2_0 sgp2_1 sgp2_2 sgp2_3 sgn2_0 sgn2_1 sgn2_2 sgn2_3 vdd_dqs 0 predrv
xspre3 bench_lo bench_lo bench_lo bench_lo bench_lo bench_lo sk1 sk0 bench_lo bench_lo bench_lo bench_lo bench_lo sgp3_0 sgp3_1 sgp3_2 sgp3_3 sgn3_0 sgn3_1 sgn3_2 sgn3_3 vdd_dqs 0 predrv

* Drive the strobe receiver with a 1 GHz sine of 0.2 V about VDD - 0.45 V, close to the
* far-end strobe of the lane. Its mean starts settled, so the delay holds from the first period.
vfar far_src 0 sin({vdd-0.45} 0.2 1g)
rfar far_src dqs_far 48
xrx dqs_far clke clko vdd_dqs 0 dqsrx
vslp slp_src 0 {0.77*vdd}
rslp slp_src slp 1k
vsln sln_src 0 {0.75*vdd}
rsln sln_src sln 1k
xsle slp sln clke qe qeb vdd_dqs 0 slicer
xslo slp sln clko qo qob vdd_dqs 0 slicer
.ic v(xrx.mean)={vdd-0.45}

.options reltol=1e-3 klu
.control
let ui = 500e-12
tran 2p 17n 0 10p
let vmid = v(vdd_tx)[length(v(vdd_tx)) - 1] / 2

* time the receiver from the sine crossing its mean, on whole nanoseconds; no fine code reaches it
meas tran clke_edge when v(clke)=$&vmid rise=1 from=9n
meas tran clko_edge when v(clko)=$&vmid rise=1 from=9.5n
let rx_even = clke_edge - 9e-9
let rx_odd = clko_edge - 9.5e-9

* each code's edges, timed from 2 ns after it is set
let start = 7e-9
foreach code 127 77 0
  * time the launch edges of units 0 and 1
  meas tran dq_even when v(dk2)=$&vmid rise=1 from=$&start
  meas tran dq_odd when v(dk3)=$&vmid rise=1 from=$&start
  meas tran dqs_even when v(sk2)=$&vmid rise=1 from=$&start
  meas tran dqs_odd when v(sk3)=$&vmid rise=1 from=$&start
  if start < 8e-9
    let launch_edge = dq_even
  end

  * fold the strobe lag into one period about the DQ edge
  let lag_even = dqs_even - dq_even
  let lag_odd = dqs_odd - dq_odd
  if lag_even > 1e-9
    let lag_even = lag_even - 2e-9
  end
  if lag_even < -1e-9
    let lag_even = lag_even + 2e-9
  end
  if lag_odd > 1e-9
    let lag_odd = lag_odd - 2e-9
  end
  if lag_odd < -1e-9
    let lag_odd = lag_odd + 2e-9
  end

  * place the sampling instant in the bit, 0.5 UI at the eye centre
  let sample_even = (lag_even + rx_even) / ui
  let sample_odd = (lag_odd + rx_odd) / ui
  let lag_ps = lag_even * 1e12
  echo "launch: strobe fine code $code"
  echo "lag_ps_c$code = $&lag_ps"
  echo "sample_even_ui_c$code = $&sample_even"
  echo "sample_odd_ui_c$code = $&sample_odd"
  let start = start + 4e-9
end

* report the launch delay from the bench ck135 edge at 6.75 ns, and the receiver delay
let delay_ps = (launch_edge - 6.78e-9) * 1e12
let rx_even_ps = rx_even * 1e12
let rx_odd_ps = rx_odd * 1e12
echo "launch_delay_ps = $&delay_ps"
echo "rx_delay_even_ps = $&rx_even_ps"
echo "rx_delay_odd_ps = $&rx_odd_ps"
quit
.endc
.end
