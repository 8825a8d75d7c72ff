* Driver impedance against ZQ code

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ZQ code, swept by vcode from 0 to 63
vcode code 0 0
bpu0 pu0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bpu1 pu1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bpu2 pu2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bpu3 pu3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bpu4 pu4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bpu5 pu5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bpub0 pub0 0 v = {vdd} - v(pu0)
bpub1 pub1 0 v = {vdd} - v(pu1)
bpub2 pub2 0 v = {vdd} - v(pu2)
bpub3 pub3 0 v = {vdd} - v(pu3)
bpub4 pub4 0 v = {vdd} - v(pu4)
bpub5 pub5 0 v = {vdd} - v(pu5)

* pull-up side: unit 0 on, units 1 to 3 off, pad held at VDD/2
xup vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ padup vdd vss drvout
vpadup padup 0 {vdd / 2}

* pull-down side: unit 0 on, units 1 to 3 off, pad held at VDD/2
xdown vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ vdd vdd vdd vdd vss vss vss vss
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ pu0 pu1 pu2 pu3 pu4 pu5 pub0 pub1 pub2 pub3 pub4 pub5
+ paddown vdd vss drvout
vpaddown paddown 0 {vdd / 2}

.dc vcode 0 63 1

.control
run

* impedance of each side at every code
let half = v(vdd)[0] / 2
let pu_ohm = half / abs(i(vpadup))
let pd_ohm = half / abs(i(vpaddown))
wrdata zq_impedance.txt pu_ohm pd_ohm

* relative conductance step and span
let pu_g = 1 / pu_ohm
let pd_g = 1 / pd_ohm
let pu_steps = 100 * (pu_g[1,63] - pu_g[0,62]) / pu_g[0,62]
let pd_steps = 100 * (pd_g[1,63] - pd_g[0,62]) / pd_g[0,62]
let zq_pu_step_max_pct = vecmax(pu_steps)
let zq_pd_step_max_pct = vecmax(pd_steps)
let zq_pu_step_min_pct = vecmin(pu_steps)
let zq_pd_step_min_pct = vecmin(pd_steps)
let zq_pu_span = pu_g[63] / pu_g[0]
let zq_pd_span = pd_g[63] / pd_g[0]
let zq_pu_code0_ohm = pu_ohm[0]
let zq_pd_code0_ohm = pd_ohm[0]
let zq_pu_code63_ohm = pu_ohm[63]
let zq_pd_code63_ohm = pd_ohm[63]

* code nearest 48 ohm on each side
let pu_above = mean(pu_ohm gt 48) * 64
let pd_above = mean(pd_ohm gt 48) * 64
let zq_pu_code = pu_above
let zq_pd_code = pd_above
if pu_above gt 0 & pu_above lt 64
  if (pu_ohm[pu_above - 1] - 48) lt (48 - pu_ohm[pu_above])
    let zq_pu_code = pu_above - 1
  end
end
if pd_above gt 0 & pd_above lt 64
  if (pd_ohm[pd_above - 1] - 48) lt (48 - pd_ohm[pd_above])
    let zq_pd_code = pd_above - 1
  end
end
let zq_pu_ohm = pu_ohm[zq_pu_code]
let zq_pd_ohm = pd_ohm[zq_pd_code]

* worst of the two sides
let zq_step_max_pct = zq_pu_step_max_pct
if zq_pd_step_max_pct gt zq_step_max_pct
  let zq_step_max_pct = zq_pd_step_max_pct
end
let zq_span = zq_pu_span
if zq_pd_span lt zq_span
  let zq_span = zq_pd_span
end
let zq_code_min = zq_pu_code
let zq_code_max = zq_pd_code
if zq_pd_code lt zq_pu_code
  let zq_code_min = zq_pd_code
  let zq_code_max = zq_pu_code
end

print zq_pu_step_max_pct zq_pd_step_max_pct zq_pu_step_min_pct zq_pd_step_min_pct
print zq_pu_span zq_pd_span zq_pu_code0_ohm zq_pd_code0_ohm zq_pu_code63_ohm zq_pd_code63_ohm
print zq_pu_code zq_pd_code zq_pu_ohm zq_pd_ohm
print zq_step_max_pct zq_span zq_code_min zq_code_max
.endc

.end
