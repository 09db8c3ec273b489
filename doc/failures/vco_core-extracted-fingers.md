# Extracted oscillator core has one transistor a finger

Magic's extraction of the drawn core, as `signoff extract` writes it, holds 1,552 transistors against the schematic's 48 (36 devices and the two of each of its six kit inverters), because it gives each finger of a multi-finger device an instance of its own. The tail mirror alone becomes 630 instances, and the varactors and the pair 200 more. Every bench of the models configuration runs the core, and the loop deck re-evaluates each instance at every time point, so the loop bench could not afford that netlist.

The project now signs off on a netlist of its own, as `signoff help drawn` allows. `make extract` takes Magic's netlist with the `core_netlist` variable set empty, and `shalor.fingers` merges each group of parallel fingers into one instance of the summed width and finger count, with their junction areas and perimeters summed. Fingers with `rfmode=1`, the pair and the varactors, become one finger with `m` set to their count, because the kit adds a fixed gate resistance to each RF instance, and one wide instance would put the whole group behind a single one. Every wiring capacitor of the extraction is kept. The merged netlist has 48 instances, and signoff's own LVS and extraction checks accept it (`signoff run signoff/vco_core.toml --only drc,lvs,pex`: 75 devices and 12 ports match, 1,801 fF of wiring).
