# Merged varactor written with a zero source junction

The finger merge wrote one of the two varactor lines of the extracted core as `ad=0.68p as=0p pd=4.68u ps=0u`, for 80 one-finger devices whose drain and source are both the tune net.

## Cause

Magic gives a finger's shared diffusion to its drain alone, so every source area and perimeter of that group was zero, and the merge summed them as drawn. The kit's model does not take a zero junction as none. It computes the junction from the finger's width instead, so each of the 80 varactors gained a source junction that the drawing never had, about 50 to 60 fF in all on the tune node, by the review's estimate. No bench printed it, because it only shifted the tuning curves a little.

## Fix

`shalor.fingers` never writes a zero junction. Where a merged group's drain or source area, or perimeter, sums to zero, the group's total is split evenly between the two, and a group with no junction at all fails the merge. The varactor line now reads `ad=0.34p as=0.34p pd=2.34u ps=2.34u`. Two unit tests cover it, one with a group drawn with its drain alone and one with its source alone, and one with no junction at all, which must fail.

## What moved

The change moves only that one line of `build/extracted/vco_core_merged.spice`, so the tuning rows and everything fitted to the tank move with it. The README and the datasheet give the figures of the first whole run after the change.
