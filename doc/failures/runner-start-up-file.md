# A loop run read an empty start-up file

In one whole CI run the loop bench failed at fast in its third open-loop run. ngspice stopped with "Error on line 3008 or its substitute" and "incomplete or empty netlist", and the spec check ended SIGNOFF FAIL. The same commit passed in a clean clone on this machine, where the same run converged.

## Cause

The runner copied the kit's `.spiceinit` into the run's folder before every ngspice run, writing it in place. The loop bench starts the early closed run and the third open-loop run side by side in one folder. When one copy truncated the file just as the other run's ngspice started, that ngspice read an empty start-up file. It then loaded none of the kit's compiled device models, so every transistor line of the deck failed. Run by hand from an empty `.spiceinit`, the fast corner's third open-loop deck of a clean-clone run stops with the same two messages at the same line 3008. It depends on how the two threads happen to be timed, so it is rare, and this machine never hit it.

## Fix

The runner now writes the start-up file under a temporary name in the same folder and moves it over `.spiceinit` in one step, and leaves it alone when it already holds the kit's text. A run that is starting reads either the whole old file or the whole new one. The tests in `tests/test_spice.py` check that an unchanged file is kept, that a reader holding the old file still reads it whole while the new one replaces it, and that a missing kit file fails.
