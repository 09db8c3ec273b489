"""Shalor benches, measurements and loop model."""

# Shared maximum time step of every oscillator bench and the loop deck
MAX_STEP_S = 5e-12
