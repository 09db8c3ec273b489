* Mid-rail switches, on-resistance and open leakage

* Supply, and one control that closes every switch
Vsupply vdd 0 {vdd}
Vcontrol control 0 {vdd}

* Passed voltage, swept by the control block
Vpass pass 0 0.6

* Precharge switch, vctrl 1 mV above vmid
Xprecharge vctrl_precharge control pass vdd 0 loop_filter
Vstep_precharge vctrl_precharge pass 1m

* Zero resistor bypass, vctrl 1 mV above the node behind the zero resistor and vmid at vctrl
Xbypass vctrl_bypass control vctrl_bypass vdd 0 loop_filter
Vstep_bypass vctrl_bypass pass 1m
Vzero xbypass.zero pass 0

* Open filter, vctrl at the passed voltage and vmid at 0.6 V
Xopen vctrl_open 0 mid vdd 0 loop_filter
Vmid mid 0 0.6
Vleak pass vctrl_open 0

* Open filter driven at vctrl, for the capacitance that the loop sees there in lock
Xload vctrl_load 0 mid vdd 0 loop_filter
Vload vctrl_load 0 dc 0.6 ac 1

* Tail filter bypass, the tail gates 1 mV below ibias, the tank at vdd and the bank off
Xcore vdd vdd vctrl_core 0 0 0 0 0 0 pass vdd 0 control vco_core
Vctrl_core vctrl_core 0 0.6
Vgate pass xcore.tail_gate 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Closed
dc vpass 0.3 0.9 0.01
let pass_v = v(pass)
let precharge_a = -i(vstep_precharge)
let bypass_a = i(vzero)
let tail_a = -i(vgate)
let open_a = i(vleak)
wrdata switches_on.dat pass_v precharge_a bypass_a tail_a open_a

* Open
alter vcontrol dc=0
dc vpass 0.3 0.9 0.01
let pass_v = v(pass)
let precharge_a = -i(vstep_precharge)
let bypass_a = i(vzero)
let tail_a = -i(vgate)
let open_a = i(vleak)
wrdata switches_off.dat pass_v precharge_a bypass_a tail_a open_a

* Capacitance on vctrl, far above the zero, where C1's branch is the zero resistor alone
ac lin 1 200meg 200meg
let load_f = -imag(i(vload)) / (2 * pi * 200e6)
echo vctrl_load_f = $&load_f
quit
.endc

.end
