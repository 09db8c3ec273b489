# Kicked oscillator run stopped at the pump output

The first kicked oscillator run at the slow corner held the pump's output at the locked vctrl with a voltage source, as the detector bench does. The run stopped at 38 ns with "Timestep too small" on that source's branch, once the divider had started and the detector drove the pump. The source gave the pump's switched current no impedance to work into. The run now loads the pump with the loop filter from the analog top, its real next stage, starting from the locked vctrl, and it completes at every corner.
