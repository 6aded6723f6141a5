dubscpa switch_dc: every switch size in both states, output forced from 10% to 90% of vdd
* g_ratio takes the conductance as current over voltage across the unit; g_inc_ratio takes
* the slope dI/dV instead, and is printed for reference only
* the output follows the normalised sweep vx through a vcvs, and a 0 V source senses its current
vx x 0 0.5
vhigh in_down 0 {vdd}
vsupply vdd_sw 0 {vdd}

* S = 8, pull-up
xsw8up 0 out8up vdd_sw 0 crsw S=8
vsense8up out8up force8up 0
eforce8up force8up 0 x 0 {vdd}
* S = 8, pull-down
xsw8down in_down out8down vdd_sw 0 crsw S=8
vsense8down out8down force8down 0
eforce8down force8down 0 x 0 {vdd}
* S = 4, pull-up
xsw4up 0 out4up vdd_sw 0 crsw S=4
vsense4up out4up force4up 0
eforce4up force4up 0 x 0 {vdd}
* S = 4, pull-down
xsw4down in_down out4down vdd_sw 0 crsw S=4
vsense4down out4down force4down 0
eforce4down force4down 0 x 0 {vdd}
* S = 2, pull-up
xsw2up 0 out2up vdd_sw 0 crsw S=2
vsense2up out2up force2up 0
eforce2up force2up 0 x 0 {vdd}
* S = 2, pull-down
xsw2down in_down out2down vdd_sw 0 crsw S=2
vsense2down out2down force2down 0
eforce2down force2down 0 x 0 {vdd}
* S = 1, pull-up
xsw1up 0 out1up vdd_sw 0 crsw S=1
vsense1up out1up force1up 0
eforce1up force1up 0 x 0 {vdd}
* S = 1, pull-down
xsw1down in_down out1down vdd_sw 0 crsw S=1
vsense1down out1down force1down 0
eforce1down force1down 0 x 0 {vdd}

.control
dc vx 0.1 0.9 0.01
let vdd = v(vdd_sw)[0]
let g_ratio = 0
let g_inc_ratio = 0
let r_up = 0
let r_down = 0
let gup = abs(i(vsense8up)) / (vdd - v(out8up))
let gdown = abs(i(vsense8down)) / v(out8down)
let ratio = max(vecmax(gup) / vecmin(gup), vecmax(gdown) / vecmin(gdown))
if ratio > g_ratio
  let g_ratio = ratio
end
let dup = abs(deriv(i(vsense8up))) / vdd
let ddown = abs(deriv(i(vsense8down))) / vdd
let ratio = max(vecmax(dup) / vecmin(dup), vecmax(ddown) / vecmin(ddown))
if ratio > g_inc_ratio
  let g_inc_ratio = ratio
end
* unit resistance at half swing, worst of the sizes
let rup = 8 / gup[40]
let rdown = 8 / gdown[40]
if rup > r_up
  let r_up = rup
end
if rdown > r_down
  let r_down = rdown
end
let gup = abs(i(vsense4up)) / (vdd - v(out4up))
let gdown = abs(i(vsense4down)) / v(out4down)
let ratio = max(vecmax(gup) / vecmin(gup), vecmax(gdown) / vecmin(gdown))
if ratio > g_ratio
  let g_ratio = ratio
end
let dup = abs(deriv(i(vsense4up))) / vdd
let ddown = abs(deriv(i(vsense4down))) / vdd
let ratio = max(vecmax(dup) / vecmin(dup), vecmax(ddown) / vecmin(ddown))
if ratio > g_inc_ratio
  let g_inc_ratio = ratio
end
* unit resistance at half swing, worst of the sizes
let rup = 4 / gup[40]
let rdown = 4 / gdown[40]
if rup > r_up
  let r_up = rup
end
if rdown > r_down
  let r_down = rdown
end
let gup = abs(i(vsense2up)) / (vdd - v(out2up))
let gdown = abs(i(vsense2down)) / v(out2down)
let ratio = max(vecmax(gup) / vecmin(gup), vecmax(gdown) / vecmin(gdown))
if ratio > g_ratio
  let g_ratio = ratio
end
let dup = abs(deriv(i(vsense2up))) / vdd
let ddown = abs(deriv(i(vsense2down))) / vdd
let ratio = max(vecmax(dup) / vecmin(dup), vecmax(ddown) / vecmin(ddown))
if ratio > g_inc_ratio
  let g_inc_ratio = ratio
end
* unit resistance at half swing, worst of the sizes
let rup = 2 / gup[40]
let rdown = 2 / gdown[40]
if rup > r_up
  let r_up = rup
end
if rdown > r_down
  let r_down = rdown
end
let gup = abs(i(vsense1up)) / (vdd - v(out1up))
let gdown = abs(i(vsense1down)) / v(out1down)
let ratio = max(vecmax(gup) / vecmin(gup), vecmax(gdown) / vecmin(gdown))
if ratio > g_ratio
  let g_ratio = ratio
end
let dup = abs(deriv(i(vsense1up))) / vdd
let ddown = abs(deriv(i(vsense1down))) / vdd
let ratio = max(vecmax(dup) / vecmin(dup), vecmax(ddown) / vecmin(ddown))
if ratio > g_inc_ratio
  let g_inc_ratio = ratio
end
* unit resistance at half swing, worst of the sizes
let rup = 1 / gup[40]
let rdown = 1 / gdown[40]
if rup > r_up
  let r_up = rup
end
if rdown > r_down
  let r_down = rdown
end
let r_diff_pct = 200 * abs(r_up - r_down) / (r_up + r_down)
print g_ratio g_inc_ratio r_up r_down r_diff_pct
.endc
.end
