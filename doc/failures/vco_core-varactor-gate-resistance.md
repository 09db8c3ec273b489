# Oscillator varactor loses Q to the RF gate resistance

The first varactor was one sg13_lv_nmos instance per side (w 112 µm, l 0.26 µm, 56 fingers, rfmode=1). At typical, with the core at code 0, the tank amplitude fell from 0.74 V at vctrl 0.85 V to 0.09 V at vctrl 0.35 V after 30 ns, and an AC run of the varactor alone at 4 GHz gave a Q of only 2.4 to 4.5. The rfmode=1 model adds a fixed gate resistance (rgo, 40 Ω) to every instance whatever its finger count, so one wide instance puts 40 Ω in series with about 0.3 pF. The varactor is now 56 parallel instances of one 2 µm finger (m=56), which gives a Q of 32 to 45 at 4 GHz and restores the amplitude.
