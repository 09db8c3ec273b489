"""Cold start and relock of shalor_ctrl around the loop model"""

import os
import pickle

import cocotb

from harness import STATE_COUNT, Harness

REFERENCE_PERIOD_S = 8e-9
LOSS_S = 10e-6
PHASES = 8


@cocotb.test()
async def lock_and_relock(dut):
    with open(os.environ["SHALOR_LOGIC_PARAMETERS"], "rb") as source:
        parameters = pickle.load(source)
    events = []
    harness = Harness(dut, parameters, "lock_and_relock")
    await harness.reset()

    # Cold start
    await harness.enable()
    events.append(("enable", harness.written))

    # Filter voltage as the first count starts
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_COUNT, timeout=20e-6,
                      what="first count")
    count = (harness.time, harness.loop.vctrl)
    harness.note(f"first count at {count[0] * 1e6:.2f} us with vctrl {count[1]:.4f} V")
    await harness.run(until=lambda: harness.values["locked"] == 1, timeout=100e-6,
                      what="first lock")
    events.append(("lock", harness.first("locked", 1)))
    await harness.wait_output(timeout=5e-6)

    # Losses whose stop and return move over one reference period
    for phase in range(PHASES):
        last = await harness.stop_reference()
        returned = last + LOSS_S + phase * REFERENCE_PERIOD_S / PHASES
        await harness.run(duration=returned - harness.time - 1e-9)
        harness.reference.start(returned)
        events.append(("return", returned))
        await harness.run(until=lambda: harness.time > returned and harness.values["locked"] == 1,
                          timeout=50e-6, what=f"relock at phase {phase}")
        events.append(("lock", harness.first("locked", 1, returned)))
        await harness.wait_output(timeout=5e-6)
        harness.note(f"phase {phase}/8 relocked")
        await harness.run(duration=1e-6)

    # Trace for the measurement
    with open(os.environ["SHALOR_LOGIC_TRACE"], "w") as trace:
        for name, time in events:
            trace.write(f"{name} {time:.12e}\n")
        trace.write(f"count {count[0]:.12e} {count[1]:.9f}\n")
    harness.finish()
