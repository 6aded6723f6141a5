dubscpa model: capacitor array driven at one node at a time, every other node held at 0 V
xarray n_11 n_10 n_9 n_8 n_7 n_6 n_5 n_4 n_3 n_2 n_1 n_0 n_top 0 carray

vn_0 n_0 0 dc 0 ac 0
vn_1 n_1 0 dc 0 ac 0
vn_2 n_2 0 dc 0 ac 0
vn_3 n_3 0 dc 0 ac 0
vn_4 n_4 0 dc 0 ac 0
vn_5 n_5 0 dc 0 ac 0
vn_6 n_6 0 dc 0 ac 0
vn_7 n_7 0 dc 0 ac 0
vn_8 n_8 0 dc 0 ac 0
vn_9 n_9 0 dc 0 ac 0
vn_10 n_10 0 dc 0 ac 0
vn_11 n_11 0 dc 0 ac 0
vn_top n_top 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach node 0 1 2 3 4 5 6 7 8 9 10 11 top
  alter @vn_{$node}[acmag] = 1
  ac lin 1 915meg 915meg
  wrdata array_{$node}.txt i(vn_0) i(vn_1) i(vn_2) i(vn_3) i(vn_4) i(vn_5) i(vn_6) i(vn_7) i(vn_8) i(vn_9) i(vn_10) i(vn_11) i(vn_top)
  alter @vn_{$node}[acmag] = 0
end
.endc
.end
