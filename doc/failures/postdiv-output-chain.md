# Post-divider output chain too slow for 4.0 GHz

The first output path gated each clock with a NAND2, merged the three with a NAND3 and drove the 100 fF pin through inverters of 1.5/3 µm and 6/12 µm. In the typical change bench the 2.0 GHz and 1.0 GHz outputs came out with their high phase about 33 ps short, and the 4.0 GHz output never crossed half supply, because the first driver inverter swung only between 0.57 and 1.23 V. The path now merges the two slower clocks first so that 4.0 GHz passes only two-high stacks, keeps the fan-out near two per stage, and uses fingered driver devices with shared junctions. A chain-only bench then gave 123.5 ps, 127.5 ps and 121.9 ps high phases at typical, slow and fast.
