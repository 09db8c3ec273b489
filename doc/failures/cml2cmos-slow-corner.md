# CML-to-CMOS buffer loses swing at slow

The first buffer had 1 um by 2 um input inverters, cross-coupled keepers after the first and second stages and a four-stage chain. In the divider chain bench at slow with a 4.0 GHz, 0.8 V tank it did not toggle, because the second-stage keeper held its state against the weak drive. Without keepers and with a 2 um input stage it toggled, but at slow with a 4.6 GHz, 0.6 V tank its output only reached 0.9 V at 33% duty, since each fanout-of-two stage had a gain of about 1.3 at that frequency. Two fanout-of-one stages were added ahead of the taper, and only the first chain stage got a copy on the other input, after which the output duty stayed between 48.8 and 53.7% in every case run at the typical, slow and fast corners, at both bank edges and both tank amplitudes.
