# Loop deck finds no operating point with the transistor dividers

When the TSPC stages replaced their behavioural models in the development loop, ngspice found no operating point: gmin and source stepping both failed and the transient stopped at its first point. The self-biased cml2cmos buffers sit at mid-rail at DC, so the first TSPC stage sees its clock half on and its three dynamic stages form a loop with no stable state. The loop deck now holds the buffered clocks c4 and c2 low with `.ic` through the operating point and releases them at the first time step. The tank's own kick starts the dividers within a few cycles.
