Resistor divider with a measure that cannot succeed
v1 top 0 dc 1.2
r1 top mid 2k
r2 mid 0 1k
.control
set num_threads=1
dc v1 0 1.2 0.3
meas dc vmid find v(mid) at=1.2
meas dc above when v(mid)=1.0
.endc
.end
