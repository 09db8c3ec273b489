# Loop bandwidth set from the planned oscillator gain

The pump and filter were first sized from the plan's Kvco of about 120 MHz/V: 200 uA into 20 kohm, 16 pF and 1 pF. The oscillator's sweep then measured 258 to 370 MHz/V around 4.0 GHz at typical, so that pump would have put the crossover near 6.7 MHz, close to the 8 MHz ripple pole and far from the nominal 2 MHz. The pump now uses two of its 50 uA units (about 107 uA) and the filter 12 kohm, 26.4 pF and 1.6 pF, which puts the crossover at 2.0 MHz at the band-average gain of 314 MHz/V, with the zero near 0.5 MHz and the pole near 9 MHz. The swap stages 0 to 4 in doc/swaps.rst ran before this change, with the behavioural oscillator at 120 MHz/V and the first pump and filter.
