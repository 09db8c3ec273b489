Resistor divider with a resistor that has no value
v1 top 0 dc 1.2
r1 top mid
r2 mid 0 1k
.control
set num_threads=1
dc v1 0 1.2 0.3
meas dc vmid find v(mid) at=1.2
.endc
.end
