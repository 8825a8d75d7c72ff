* drvout output capacitance: pad held at VDD/2, every unit at the 48 ohm ZQ code, gates idle

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ZQ code for the search, swept by vcode from 0 to 63
vcode code 0 0
bs0 s0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bs1 s1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bs2 s2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bs3 s3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bs4 s4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bs5 s5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bsb0 sb0 0 v = {vdd} - v(s0)
bsb1 sb1 0 v = {vdd} - v(s1)
bsb2 sb2 0 v = {vdd} - v(s2)
bsb3 sb3 0 v = {vdd} - v(s3)
bsb4 sb4 0 v = {vdd} - v(s4)
bsb5 sb5 0 v = {vdd} - v(s5)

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
bu0 u0 0 v = {vdd} * (floor((v(pucode) + 0.5) / 1) - 2 * floor((v(pucode) + 0.5) / 2))
bu1 u1 0 v = {vdd} * (floor((v(pucode) + 0.5) / 2) - 2 * floor((v(pucode) + 0.5) / 4))
bu2 u2 0 v = {vdd} * (floor((v(pucode) + 0.5) / 4) - 2 * floor((v(pucode) + 0.5) / 8))
bu3 u3 0 v = {vdd} * (floor((v(pucode) + 0.5) / 8) - 2 * floor((v(pucode) + 0.5) / 16))
bu4 u4 0 v = {vdd} * (floor((v(pucode) + 0.5) / 16) - 2 * floor((v(pucode) + 0.5) / 32))
bu5 u5 0 v = {vdd} * (floor((v(pucode) + 0.5) / 32) - 2 * floor((v(pucode) + 0.5) / 64))
bub0 ub0 0 v = {vdd} - v(u0)
bub1 ub1 0 v = {vdd} - v(u1)
bub2 ub2 0 v = {vdd} - v(u2)
bub3 ub3 0 v = {vdd} - v(u3)
bub4 ub4 0 v = {vdd} - v(u4)
bub5 ub5 0 v = {vdd} - v(u5)
bd0 d0 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 1) - 2 * floor((v(pdcode) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 2) - 2 * floor((v(pdcode) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 4) - 2 * floor((v(pdcode) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 8) - 2 * floor((v(pdcode) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 16) - 2 * floor((v(pdcode) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(pdcode) + 0.5) / 32) - 2 * floor((v(pdcode) + 0.5) / 64))
bdb0 db0 0 v = {vdd} - v(d0)
bdb1 db1 0 v = {vdd} - v(d1)
bdb2 db2 0 v = {vdd} - v(d2)
bdb3 db3 0 v = {vdd} - v(d3)
bdb4 db4 0 v = {vdd} - v(d4)
bdb5 db5 0 v = {vdd} - v(d5)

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
