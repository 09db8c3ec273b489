# Detector decks loaded vctrl with the filter alone

The detector's window, static-offset and spur decks drove the pump into the loop filter with a 15 fF wire on vctrl. In the loop the oscillator's varactor feed also hangs on that node, about 2.8 pF, so the decks saw 1.6 pF of ripple capacitor where the loop has about 4.6 pF. Their spur and offset figures were those of a loop that is never built.

The fault showed once the filter lost its own ripple capacitor. On the resized filter with the old decks, a `signoff sim` of the blocks bench at slow stopped in the static deck with "net charge moves 82.3 uA with skew, the pump gives 113.8 uA". With only the pump's output and the wire on vctrl, each pulse swung the node far enough to move the pump's current within the pulse.

Each of the three decks now carries the oscillator's vctrl input at the band's code, the same load as the fit's filter deck (vco_core with its tail off and the coil on its tank), from one writer that both use. The band code comes from the same bench run, and a missing or out-of-range code fails before a deck is written. The pump's capacitance deck drives vctrl from a source, so it takes no load. `tests/test_detector.py` checks that every deck holds the load with the code's bits.

On the filter as it was (1.6 pF ripple capacitor), the load moved these figures. Typical is from `signoff sim` of the blocks bench, slow and fast from hand runs of the fit with the same band, vctrl and pump currents (extracted core, schematic elsewhere).

| Corner, band | Reference spur | Ripple | Static offset |
|---|---|---|---|
| typical, 23 | -69.3 to -76.5 dBc | 195 to 85 µV | 1.24 to 1.20 ps |
| slow, 18 | -70.6 to -77.3 dBc | 158 to 73 µV | -0.83 to -1.25 ps |
| fast, 27 | -71.0 to -78.9 dBc | 171 to 69 µV | 3.67 to 3.68 ps |

With the loaded decks and the resized filter, the blocks bench at slow runs through and gives -73.3 dBc and -0.93 ps (`signoff sim` of the blocks bench at slow, before the pump's PMOS units were lengthened).
