# CML-to-CMOS buffer fails at slow and cold with a small tank swing

The divider chain bench was run at the slow-and-cold crossing (ss transistors, wcs passives, -40 °C, 1.14 V). With a 4.0 GHz, 0.8 V tank the chain divides correctly, with 52.5% duty at c4 and 45.8% at c2. With a 4.6 GHz, 0.6 V tank the tank-side buffer stops toggling and the 2.0 GHz copy gives 32.5% duty with extra edges, so the TSPC chain miscounts although the CML divider still divides. A bench of the buffer alone at this crossing gives 78% duty with a 4.0 GHz, 0.6 V tank and 56.1% with a 4.6 GHz, 0.8 V tank. The inverters sit at a threshold of about half of 1.14 V, where cold ss devices have almost no overdrive, so each stage has a gain near one at these frequencies and the stage means drift apart along the chain.

A larger first stage (3 um NMOS, 54 fF coupling) toggled with 52.8% duty in the bench of the buffer alone at 4.6 GHz and 0.6 V, but in the chain bench it still failed there, with 89% duty, and it raised the typical power of the two buffers to 2.45 mW, above the 2.4 mW budget. It was not kept, so this case is not mended and stays listed.
