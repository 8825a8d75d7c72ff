* DQ termination to VDD

.subckt term pad vdd
* The poly sits over an n-well tied to vdd, because the block has no vss port.
xload vdd pad vdd sky130_fd_pr__res_high_po w=5.73 l=5.5 m=8 mult=8 $ eight 384 ohm fingers: 48 ohm at tt with the heads, about 0.4 mA per um of width at a zero
.ends term
