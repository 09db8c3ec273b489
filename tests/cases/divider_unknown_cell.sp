Resistor divider with an instance of a cell that does not exist
v1 top 0 dc 1.2
r1 top mid 2k
x2 mid 0 no_such_cell
.control
set num_threads=1
dc v1 0 1.2 0.3
meas dc vmid find v(mid) at=1.2
.endc
.end
