Resistor divider for the runner test
v1 top 0 dc 1.2
r1 top mid 2k
r2 mid 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc v1 0 1.2 0.3
meas dc vmid find v(mid) at=1.2
meas dc supply find i(v1) at=1.2
wrdata divider.txt v(mid)
.endc
.end
