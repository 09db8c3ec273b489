RC pulse case for the wrdata reader
* 1.2 V pulse train of 4 ns period into 1 kohm and 200 fF (tau 0.2 ns)
v1 in 0 pulse(0 1.2 1n 2p 2p 2n 4n)
r1 in out 1k
c1 out 0 200f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 17n
wrdata rc_pulse.txt v(in) v(out) i(v1)
.endc
.end
