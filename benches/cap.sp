* drvout output capacitance: pad held at VDD/2, every unit at the 48 ohm ZQ code, gates idle

* six code bits and their complements from a code voltage
.subckt code6 code b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5
bbit0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbar0 bb0 0 v = {vdd} - v(b0)
bbar1 bb1 0 v = {vdd} - v(b1)
bbar2 bb2 0 v = {vdd} - v(b2)
bbar3 bb3 0 v = {vdd} - v(b3)
bbar4 bb4 0 v = {vdd} - v(b4)
bbar5 bb5 0 v = {vdd} - v(b5)
.ends

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ZQ code for the search, swept by vcode from 0 to 63
vcode code 0 0
xcode code s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5 code6

* search, pull-up side: unit 0 on, pad at VDD/2
xup vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5
+ s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5
+ padup vdd vss drvout
vpadup padup 0 {vdd / 2}

* search, pull-down side: unit 0 on, pad at VDD/2
xdown vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5
+ s0 s1 s2 s3 s4 s5 sb0 sb1 sb2 sb3 sb4 sb5
+ paddown vdd vss drvout
vpaddown paddown 0 {vdd / 2}

* measured stage: pull-up code from vpucode, pull-down code from vpdcode
vpucode pucode 0 0
vpdcode pdcode 0 0
xpucode pucode u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5 code6
xpdcode pdcode d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 code6

* every gate idle: pull-up gates high, pull-down gates low
xdut vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ u0 u1 u2 u3 u4 u5 ub0 ub1 ub2 ub3 ub4 ub5
+ d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5
+ pad vdd vss drvout
vpad pad 0 dc {vdd / 2} ac 1

.control
* code nearest 48 ohm on each side, as the calibration settles
dc vcode 0 63 1
let half = v(vdd)[0] / 2
let pu_ohm = half / abs(i(vpadup))
let pd_ohm = half / abs(i(vpaddown))
let pu_above = mean(pu_ohm gt 48) * 64
let pd_above = mean(pd_ohm gt 48) * 64
let cap_pu_code = pu_above
let cap_pd_code = pd_above
if pu_above gt 0 & pu_above lt 64
  if (pu_ohm[pu_above - 1] - 48) lt (48 - pu_ohm[pu_above])
    let cap_pu_code = pu_above - 1
  end
end
if pd_above gt 0 & pd_above lt 64
  if (pd_ohm[pd_above - 1] - 48) lt (48 - pd_ohm[pd_above])
    let cap_pd_code = pd_above - 1
  end
end
print cap_pu_code cap_pd_code

* small-signal capacitance at the pad at 1 GHz
alter vpucode dc = cap_pu_code
alter vpdcode dc = cap_pd_code
ac lin 1 1e9 1e9
let pad_cap_pf = 1e12 * imag(-i(vpad) / v(pad)) / (2 * pi * 1e9)
print pad_cap_pf
.endc

.end
