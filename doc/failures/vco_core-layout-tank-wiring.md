# Drawn tank wiring loads p and n five times the estimate

The schematic carried 10 fF of estimated wiring on each tank node. In the first drawing of the core (commit 3fe8f1f), the p and n trunks ran side by side on Metal4, 0.7 µm apart, above the pair, and every drain and gate of the pair rose to them on a riser of its own, 0.8 µm from its neighbour of the other net. Magic's extraction of that drawing puts 111.4 fF on p and 114.2 fF on n, 26.9 fF of it between the two, and a capacitor between p and n counts twice against the tank beside one to ground.

The trunks now run between the two pair rows, p 2.8 µm below n, and each net has one riser lane in each pair column, so a lane serves both rows and p stays 2 µm from n. The same extraction of the current drawing gives 91.6 fF on p, 94.5 fF on n and 9.5 fF between them. The rest lies mostly in the capacitor plates, the TopMetal2 buses up to the coil pins and the varactor gate straps. With the extracted core, tuning_high at slow reads 4.458 GHz against the schematic's 4.546 (core bench, whole run of commit 6505bd6), which leaves 358 MHz above the limit.
