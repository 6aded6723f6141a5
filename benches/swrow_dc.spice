swrow_dc: every cell of the extracted row at half swing, pull-up and pull-down
* each output is held at vdd/2 through a 0 V source that senses its current
vsupply vdd 0 {vdd}
vlow in_low 0 0
vhigh in_high 0 {vdd}
ehalf half 0 vdd 0 0.5

* inputs low, pull-up on
xup in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 vdd 0 swrow
vup0 up0 half 0
vup1 up1 half 0
vup2 up2 half 0
vup3 up3 half 0
vup4 up4 half 0
vup5 up5 half 0
vup6 up6 half 0
vup7 up7 half 0
vup8 up8 half 0
vup9 up9 half 0
vup10 up10 half 0
vup11 up11 half 0

* inputs high, pull-down on
xdown in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high down11 down10 down9 down8 down7 down6 down5 down4 down3 down2 down1 down0 vdd 0 swrow
vdown0 down0 half 0
vdown1 down1 half 0
vdown2 down2 half 0
vdown3 down3 half 0
vdown4 down4 half 0
vdown5 down5 half 0
vdown6 down6 half 0
vdown7 down7 half 0
vdown8 down8 half 0
vdown9 down9 half 0
vdown10 down10 half 0
vdown11 down11 half 0

.control
op
let vdd = v(vdd)
* units of cells 0 to 11 (u0 to u5, bi4, bi2, bi1, bq4, bq2, bq1)
compose units values 8 8 8 8 8 8 4 2 1 4 2 1
let r_up = units * 0
let r_down = units * 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let r_up[$k] = 0.5 * vdd / abs(i(vup$k))
  let r_down[$k] = 0.5 * vdd / abs(i(vdown$k))
end
let r_diff_pct = vecmax(200 * abs(r_up - r_down) / (r_up + r_down))
let unit_up = r_up * units
let unit_down = r_down * units
let unit_max = max(vecmax(unit_up), vecmax(unit_down))
let unit_min = min(vecmin(unit_up), vecmin(unit_down))
let unit_mean = (mean(unit_up) + mean(unit_down)) / 2
let r_unit_spread_pct = 100 * (unit_max - unit_min) / unit_mean
print unit_up unit_down
print r_diff_pct r_unit_spread_pct
.endc
.end
