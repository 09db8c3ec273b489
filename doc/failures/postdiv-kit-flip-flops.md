# Post-divider sequencer of kit flip-flops was too slow to simulate

The first sequencer used thirteen sg13g2_dfrbp_1 cells (34 transistors each), and a 77 ns change bench took 6 min 14 s of CPU at typical, against the 3 min aimed at for the whole bench. Almost all of that time went into model evaluation. The sequencer now uses the block's own C2MOS flip-flops, static where a flip-flop samples an asynchronous input or must clear, dynamic elsewhere, with kit gates for the logic. The block is now 404 transistors. The full bench still took 6 min 50 s of CPU at typical and 6 min 32 s at slow, because a change takes eight 1.0 GHz cycles and fourteen changes at a 5 ps step make 141.5 ns of transient.
