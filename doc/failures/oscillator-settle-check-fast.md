# Code change check refuses a settled step at fast

In the first whole run with the extracted core, the blocks bench stopped at fast in its code change deck with "the frequency has not settled within 1 MHz". The deck steps the bank from code 31 to 32 and back and reads the frequency in 1 ns windows. Its check that the last 10 ns no longer move took the spread of the ten readings there, and a reading of only four cycles at the 5 ps time step scatters by about ±0.25 MHz. The spread of 0.4 MHz was that scatter, not a slow tail. The two 5 ns halves of the same stretch differed by 16 and 59 kHz.

The check now compares the frequency of the two halves of the final stretch and refuses a change of more than a quarter of the tolerance over the stretch, so a real drift of 0.5 MHz still fails it. Read from the same run's waveforms, the settling times are 24 and 20 ns at typical, 27 and 26 ns at slow and 22 and 16 ns at fast, all inside the band search's wait.
