dubscpa carray_weights: each cell's capacitance to top and its route load at 915 MHz
* one ac run drives top with every bottom plate grounded (capacitance to top), one drives each
* bottom plate alone (its whole load, as idle plates are held at ground), and one drives all
* bottom plates together, so that couplings between plates cancel and only VSS is left
xdut b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top 0 carray
vtop top 0 dc 0 ac 1
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb9 b9 0 dc 0 ac 0
vb10 b10 0 dc 0 ac 0
vb11 b11 0 dc 0 ac 0

.control
let w = 2 * pi * 915e6
let units = vector(12)
compose units values 8 8 8 8 8 8 4 2 1 4 2 1

ac lin 1 915e6 915e6
set home = $curplot
let c_top = vector(12)
let c_self = vector(12)
let c_all = vector(12)
let n = 0
while n < 12
  set k = "$&n"
  let c_top[n] = mag(vb{$k}#branch) / w
  let n = n + 1
end

alter @vtop[acmag] = 0
let n = 0
while n < 12
  set k = "$&n"
  alter @vb{$k}[acmag] = 1
  ac lin 1 915e6 915e6
  let i = mag(vb{$k}#branch)
  set run = $curplot
  setplot $home
  let c_self[n] = {$run}.i / w
  alter @vb{$k}[acmag] = 0
  let n = n + 1
end

let n = 0
while n < 12
  set k = "$&n"
  alter @vb{$k}[acmag] = 1
  let n = n + 1
end
ac lin 1 915e6 915e6
set run = $curplot
setplot $home
let n = 0
while n < 12
  set k = "$&n"
  let c_all[n] = mag({$run}.vb{$k}#branch) / w
  let n = n + 1
end

let c_total = 12 * mean(c_top)
let err = 100 * abs(c_top / (units * c_total / 62) - 1)
let load = (c_self - c_top) / units
let route = (c_all - c_top) / units
let weight_err_pct = vecmax(err)
let c_total_pf = c_total * 1e12
let route_ff_per_unit = vecmax(route) * 1e15
let load_ff_per_unit = vecmax(load) * 1e15
let load_spread_pct = 100 * (vecmax(load) - vecmin(load)) / mean(load)
let c_top_ff = c_top * 1e15
let load_ff = load * 1e15
let route_ff = route * 1e15
print c_top_ff load_ff route_ff err
print weight_err_pct c_total_pf route_ff_per_unit load_ff_per_unit load_spread_pct
.endc
.end
