# Varactor too small for the band search's error and temperature drift

The blocks bench finds the band that the search keeps at -40 °C and at 125 °C, at the corner's process and supply, and measures that band at the other temperature with vctrl at 0.35 and 0.85 V. With the varactor at 56 fingers a side, a hand run of that measurement at typical (schematic, with the longer bank bias resistors and the varactor's low-pass already in) moved the bands down by 68 MHz from -40 to 125 °C at vmid. The band kept at 125 °C (code 23, 12 MHz above 4.0 GHz at vmid) reached down only to 4.003 GHz at -40 °C, so drift_reach_mhz was -3.2 MHz. The band kept at -40 °C still reached 4.0 GHz at 125 °C with 29 MHz to spare.

Most of the drift is the varactor's own threshold, which falls by more than 0.1 V over the range, so a larger varactor also drifts more in MHz. It still helps, because the search's error of up to one band step and the drift of the rest of the tank then take a smaller share of the vctrl range. Hand runs at typical gave a drift figure of 25.6 MHz with 72 fingers a side and 35.1 MHz with 84. The varactor now has 80 fingers a side. With the rest of the tank mended as well, the blocks bench printed drift_reach_mhz of 40.7 MHz at typical, 41.5 MHz at slow and 31.4 MHz at fast (schematic). The bands moved down by 51 to 78 MHz from -40 to 125 °C. Hand runs of the oscillator's own bench at the crossings (schematic) gave 41.9 MHz for slow transistors at 1.14 V and 42.0 MHz for fast transistors at 1.14 V, 42.5 MHz for slow transistors with bcs passives, and only 6.6 MHz for fast transistors with wcs passives at 1.26 V, where the band kept at 125 °C (code 10) reached down to 3.993 GHz at -40 °C. That crossing has the least margin. The oscillator's gain near 4.0 GHz rises with it, from about 360 to about 500 MHz/V at -40 °C in those hand runs, which the loop's pump and filter must take into account.

The need is one-sided. The search leaves the band between 4.0 GHz and one step above it at vmid, so a band kept hot must reach a step plus the drift below vmid when cold, while a band kept cold needs only the drift above vmid when hot.
