# Net charge at each detector pulse

The first detector and pump transient at typical, with equal-phase 125 MHz clocks and vctrl held at 0.6 V, put -11.4 fC into vctrl each cycle, about 57 ps of phase at 200 uA. The source nodes moved by 60 to 80 mV between the dummy path and the out path, because only the out path had the enable device in series, and the complementary drivers left both switches of a pair open for some tens of picoseconds at each edge. An always-on copy of the enable device in each dummy path brought it to -4.7 fC, and skewing the final drivers so that each switch to out closes before its dummy switch opens brought it to 0.05 fC at typical, -0.7 fC at slow and +0.7 fC at fast.
