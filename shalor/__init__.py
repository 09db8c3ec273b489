"""Shalor benches, measurements and loop model."""

# Shared maximum time step of every oscillator bench and the loop deck
MAX_STEP_S = 5e-12

# Shunt from every node to ground in the decks that hold the divider chain, whose dynamic nodes sit
# between off devices at ss and -40 C
NODE_SHUNT_OHM = 1e10
