"""Logic bench cases around the loop model"""

import dataclasses

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First

from harness import (BAND, CAL_DONE, CAL_FAIL, CAUSE_FINAL_COUNT, CAUSE_NINTH_RESTART,
                     CAUSE_SECOND_ATTEMPT, CAUSE_SHIFT, CTRL, ENABLE, ID, IDENTITY, LOCKED,
                     LOCK_CYCLES, LOCK_LOST_STICKY, PCLK_PERIOD_S, REF_LOST, REF_LOST_STICKY,
                     STATE_ACQUIRE, STATE_BIAS, STATE_COUNT, STATE_FAIL, STATE_HOLD, STATE_LATE,
                     STATE_LOCKED, STATE_OFF, STATE_RELOCK, STATE_SELECT, STATE_SETTLE, STATE_WAIT,
                     STATUS, Harness)
from model import DESIGN

REFERENCE_PERIOD_S = 8e-9
COLD_START_LIMIT_S = 25e-6
SEARCH_LOSS_S = 200e-6
LOCKED_LOSS_S = 10e-6
PHASES = 8

# References this far outside the bank's reach
OUTSIDE_BANK_HZ = 10e6

# Short loss that sends a locked loop to relock with little droop
SHORT_LOSS_S = 200e-9

# Queue the select write this many pclk cycles either side of the reload request
RELOAD_OFFSETS = 12
RELOAD_TRIGGER = 60

# Return the reference so that ref_lost rises at this many phases of its period
LOSS_STEPS = 8

# Sequencer inputs that a lost reference clears, which may change on ref_clk edges alone
SEQUENCER_INPUTS = ("sequencer.reference_lost", "sequencer.locked", "sequencer.lock_lost")

# Lock held past 4096 cycles, so that a later loss of lock is late
HELD_S = 35e-6
RESTART = 1 << 8

# Tuning step that throws the loop out of lock, and lock held past 4096 cycles
EXCURSION_HZ = -100e6
HOLD_AFTER_RETRY_S = 60e-6

# Place the disabling write this far past a reference edge, clear of the edge itself
PHASE_MARGIN_S = 0.25e-9
SELECT_WAIT_CYCLES = 4

# Window samples reach the lock count two reference edges after they are taken
SYNCHRONISER_EDGES = 2
FRESH_LOSSES = 4
FRESH_LOSS_S = 100e-9

# Tuning step beyond the varactor's reach, which keeps the loop from locking
UNREACHABLE_HZ = 300e6

# Offset of band 32 from the target that gives a first count of exactly 256
KEEP_OFFSET_HZ = 1e3
SEARCH_WINDOW_CYCLES = 256

# Slow corner's band step, and the chosen band's offset above 4.0 GHz at vmid
SLOW_STEP_HZ = 17.5e6
ABOVE_TARGET_HZ = 17e6


async def cold_start(dut, name, parameters=DESIGN, select=0, **options):
    harness = Harness(dut, parameters, name, **options)
    await harness.reset()
    await harness.enable(select)
    enabled = harness.written
    await harness.wait_output(timeout=60e-6)
    locked = harness.first("locked", 1, enabled)
    harness.note(f"locked {(locked - enabled) * 1e6:.2f} us after enable, band "
                 f"{harness.values['band']}, vctrl {harness.loop.vctrl:.3f} V")
    return harness, enabled, locked


async def expect_failure(harness, timeout, cause):
    # Calibration ends in cal_fail with the output never enabled
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_FAIL,
                      timeout=timeout, what="cal_fail")
    await harness.run(duration=2e-6)
    status = await harness.status()
    assert status & CAL_FAIL, f"STATUS reads {status:#x} without cal_fail"
    assert not status & LOCKED, f"STATUS reads {status:#x} with locked"
    assert harness.out_en_rises == 0, f"out_en rose {harness.out_en_rises} times"
    assert harness.values["pump_en"] == 0, "the pump is on after cal_fail"

    # Cause of the failure
    read = (status >> CAUSE_SHIFT) & 3
    harness.note(f"cal_fail with cause {read}")
    assert read == cause, f"STATUS names cause {read}, {cause} expected"


def search_bands(parameters):
    # The search may end one band low, since a count reads one either side of its true value
    band = parameters.search_band()
    return {band, band + 1}


async def locked_and_enabled(harness):
    status = await harness.status()
    assert status & LOCKED and status & CAL_DONE, f"STATUS reads {status:#x}"
    assert not status & CAL_FAIL, f"STATUS reads {status:#x}"
    assert harness.values["out_en"] == 1, "out_en is low"
    return status


async def return_to_relock(harness, last):
    """Return the reference on its old grid, into the relock state; returns the time of return."""
    returned = last + round((harness.time - last) / REFERENCE_PERIOD_S + 1) * REFERENCE_PERIOD_S
    harness.reference.start(returned)
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_RELOCK,
                      timeout=1e-6, what="the relock state")
    await harness.wait_output(timeout=20e-6)
    return returned


def stretched(parameters, step_hz):
    """Tuning table widened about 4.0 GHz so that a band step near it is step_hz."""
    band = parameters.search_band()
    vmid = parameters.vmid_v
    step = parameters.frequency(band, vmid) - parameters.frequency(band + 1, vmid)
    scale = step_hz / step
    target = parameters.target_hz
    table = tuple(tuple(target + (hz - target) * scale for hz in row)
                  for row in parameters.tuning_hz)
    return dataclasses.replace(parameters, tuning_hz=table)


@cocotb.test()
async def cold_start_case(dut):
    harness, enabled, locked = await cold_start(dut, "cold_start")
    status = await locked_and_enabled(harness)
    band, _ = await harness.read(BAND)
    assert locked - enabled <= COLD_START_LIMIT_S, f"lock took {(locked - enabled) * 1e6:.2f} us"
    assert band & 0x3F in search_bands(DESIGN), f"band {band & 0x3F} found"
    last_count = (band >> 16) & 0x3FF
    assert 510 <= last_count <= 515, f"final count {last_count}"
    assert harness.loop.loaded_select == 0
    harness.note(f"STATUS {status:#x}, final count {last_count}")
    harness.finish()


@cocotb.test()
async def mode_change(dut):
    harness, _, _ = await cold_start(dut, "mode_change")
    for select in (1, 2, 0):
        assert await harness.write(CTRL, ENABLE | select << 4) == 0
        await harness.run(duration=1e-6)
        control, _ = await harness.read(CTRL)
        loaded = harness.loop.loaded_select
        harness.note(f"select {select} written, {loaded} loaded by the post-divider")
        assert (control >> 4) & 3 == select, f"CTRL reads {control:#x}"
        assert loaded == select, f"post-divider loaded {loaded}, {select} written"
    assert harness.out_en_falls == 0, "out_en fell during the select changes"
    harness.finish()


@cocotb.test()
async def select_writes_while_disabled(dut):
    harness = Harness(dut, DESIGN, "select_writes_while_disabled")
    await harness.reset()

    # Two writes with the oscillator off cancel their toggles
    toggles = harness.values["sel_req"]
    assert await harness.write(CTRL, 1 << 4) == 0
    assert await harness.write(CTRL, 2 << 4) == 0
    await harness.run(duration=0.2e-6)
    assert harness.values["sel_req"] == toggles, "sel_req did not toggle twice"
    assert harness.loop.loaded_select == 0

    await harness.enable(select=2)
    await harness.wait_output(timeout=60e-6)
    await harness.run(duration=0.5e-6)
    loaded = harness.loop.loaded_select
    harness.note(f"select 2 written while disabled, {loaded} loaded at out_en")
    assert loaded == 2, f"post-divider loaded {loaded}, 2 written"
    harness.finish()


@cocotb.test()
async def disable_and_reenable(dut):
    harness, _, _ = await cold_start(dut, "disable_and_reenable")
    assert await harness.write(CTRL, 0) == 0
    written = harness.written
    await harness.run(duration=1e-6)
    out_off = harness.first("out_en", 0, written)
    bias_off = harness.first("bias_en", 0, written)
    assert out_off is not None and bias_off is not None, "out_en or bias_en did not fall"
    cycles = (bias_off - out_off) / 10e-9
    harness.note(f"out_en fell {(out_off - written) * 1e9:.1f} ns after the writing edge, "
                 f"bias_en {cycles:.2f} pclk cycles later")
    assert abs(cycles - 8) < 0.01, f"bias_en fell {cycles:.2f} pclk cycles after out_en"
    assert out_off == written, "out_en did not fall on the writing edge"
    assert harness.loop.frequency == 0.0, "the oscillator still runs"

    # Enable again
    rises = harness.out_en_rises
    await harness.enable()
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    assert harness.out_en_rises == rises + 1
    harness.finish()


@cocotb.test()
async def reference_absent_at_enable(dut):
    harness = Harness(dut, DESIGN, "reference_absent_at_enable", reference_running=False)
    await harness.reset()
    await harness.enable()
    await harness.run(duration=20e-6)
    status = await harness.status()
    harness.note(f"STATUS {status:#x} with no reference")
    assert status & REF_LOST, "ref_lost is not set"
    assert not status & (CAL_FAIL | LOCKED | CAL_DONE), f"STATUS reads {status:#x}"

    # The sequencer has no clock, so it has not left its first state
    state = harness.internal("sequencer.state")
    assert state in (STATE_OFF, STATE_WAIT), f"state {state}, waiting expected"
    assert harness.values["bias_en"] == 1 and harness.values["band"] == 32
    assert harness.loop.frequency > 0, "the oscillator does not run"

    # Reference arrives
    harness.reference.start(harness.time + 1e-9)
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    harness.finish()


def search_window(harness, window):
    # In the count of the given window, past its first hundred cycles
    if harness.internal("sequencer.state") != STATE_COUNT:
        return False
    if harness.internal("sequencer.timer") < 100:
        return False
    final = harness.internal("sequencer.final_window")
    if window == 6:
        return final == 1
    return final == 0 and harness.internal("sequencer.search_bit") == 5 - window


async def loss_in_window(dut, window):
    name = f"loss_in_search_window_{window}"
    harness = Harness(dut, DESIGN, name)
    await harness.reset()
    await harness.enable()
    await harness.run(until=lambda: search_window(harness, window), timeout=30e-6,
                      what=f"search window {window}")
    band = harness.values["band"]
    harness.note(f"stopping the reference for 200 us in window {window} at band {band}")
    await harness.stop_reference()
    await harness.run(duration=SEARCH_LOSS_S)
    status = await harness.status()
    assert status & REF_LOST, f"STATUS reads {status:#x} during the loss"
    assert harness.values["band"] == band, "the band moved during the loss"
    assert harness.values["precharge"] == 1, "the precharge was released"

    # Reference returns, and the search restarts once from band 32
    returned = harness.time + 1e-9
    harness.reference.start(returned)
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_HOLD,
                      timeout=1e-6, what="the hold state")
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    found = harness.values["band"]
    restarts = harness.internal("sequencer.restarts")
    harness.note(f"band {found} after {restarts} restart")
    assert found in search_bands(DESIGN), f"band {found} after the restart"
    assert restarts == 1, f"{restarts} restarts counted for one loss"
    if band != 32:
        assert harness.first("band", 32, returned) is not None, "the search did not restart"
    harness.finish()


def named_case(function, prefix, argument):
    # Register one cocotb case of a swept function, named by its argument
    async def case(dut):
        await function(dut, argument)
    case.__name__ = case.__qualname__ = f"{prefix}_{argument}"
    return cocotb.test()(case)


for _window in range(7):
    globals()[f"loss_in_search_window_{_window}"] = named_case(loss_in_window, "loss_in_search_window", _window)


@cocotb.test()
async def loss_while_locked(dut):
    harness, _, _ = await cold_start(dut, "loss_while_locked")
    band = harness.values["band"]
    last = await harness.stop_reference()
    await harness.run(duration=100e-9)
    assert harness.values["out_en"] == 0 and harness.values["pump_en"] == 0, "output or pump on"
    assert harness.internal("locked") == 0, "locked stays set"
    await harness.run(duration=LOCKED_LOSS_S)
    status = await harness.status()
    assert status & REF_LOST and status & REF_LOST_STICKY, f"STATUS reads {status:#x}"
    assert harness.values["band"] == band, "the band moved during the loss"

    # Return on the old grid into the relock state, then clear the sticky flag
    returned = await return_to_relock(harness, last)
    relock = harness.first("locked", 1, returned) - returned
    harness.note(f"relocked {relock * 1e6:.2f} us after the reference returned")
    await locked_and_enabled(harness)
    assert await harness.write(STATUS, REF_LOST_STICKY) == 0
    status = await harness.status()
    assert not status & (REF_LOST | REF_LOST_STICKY), f"STATUS reads {status:#x} after clearing"
    harness.finish()


@cocotb.test()
async def loss_at_eight_phases(dut):
    harness, _, _ = await cold_start(dut, "loss_at_eight_phases")
    worst = 0.0
    for phase in range(PHASES):
        last = await harness.stop_reference()
        returned = last + LOCKED_LOSS_S + phase * REFERENCE_PERIOD_S / PHASES
        await harness.run(duration=returned - harness.time - 1e-9)
        harness.reference.start(returned)
        await harness.run(until=lambda: harness.time >= returned, timeout=1e-6)
        assert harness.values["out_en"] == 0
        await harness.wait_output(timeout=20e-6)
        relock = harness.first("locked", 1, returned) - returned
        harness.note(f"phase {phase}/8: relocked {relock * 1e6:.2f} us after the return")
        worst = max(worst, relock)
        await harness.run(duration=1e-6)
    harness.note(f"worst relock {worst * 1e6:.2f} us")
    harness.finish()


@cocotb.test()
async def band_above_target(dut):
    parameters = stretched(DESIGN, SLOW_STEP_HZ)
    band = parameters.search_band()
    harness = Harness(dut, parameters, "band_above_target")
    shift = parameters.target_hz + ABOVE_TARGET_HZ - parameters.frequency(band, parameters.vmid_v)
    harness.loop.shift_tuning(shift)
    await harness.reset()

    # Force the band, so that the final count alone judges it
    await harness.write(CTRL, ENABLE | 1 << 12 | band << 16)
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    found, _ = await harness.read(BAND)
    count = (found >> 16) & 0x3FF
    harness.note(f"band {band} at {ABOVE_TARGET_HZ / 1e6:.0f} MHz above target counts {count}, "
                 f"locked at vctrl {harness.loop.vctrl:.3f} V")
    assert found & 0x3F == band
    assert count >= 514, f"final count {count}, 514 expected for 17 MHz"
    harness.finish()


@cocotb.test()
async def late_loss_after_warm_up(dut):
    harness, _, locked = await cold_start(dut, "late_loss_after_warm_up")
    band = harness.values["band"]
    await harness.run(duration=40e-6)

    # Drift the bank down until the loop cannot follow
    shift = 0.0
    while harness.values["out_en"] == 1:
        shift -= 5e6
        assert shift > -400e6, "the loop followed a 400 MHz drift"
        harness.loop.shift_tuning(shift)
        await harness.run(duration=0.5e-6)
    state = harness.internal("sequencer.state")
    harness.note(f"lock lost at a {shift / 1e6:.0f} MHz drift, vctrl {harness.loop.vctrl:.3f} V")
    assert state == STATE_LATE, f"state {state} after a late loss, late wait expected"

    # Recalibrate after 1024 cycles with attempts anew
    lost = harness.changes("out_en", 0.0)[-1]
    await harness.run(until=lambda: harness.values["precharge"] == 1, timeout=10e-6,
                      what="the recalibration")
    waited = (harness.first("precharge", 1, lost) - lost) / REFERENCE_PERIOD_S
    harness.note(f"recalibration started {waited:.0f} cycles after out_en fell")
    assert 1024 <= waited <= 1030, f"the late wait took {waited:.0f} cycles"
    await harness.wait_output(timeout=80e-6)
    await locked_and_enabled(harness)
    found = harness.values["band"]
    status = await harness.status()
    harness.note(f"band {band} before the drift, {found} after, STATUS {status:#x}")
    assert found < band, "the recalibration kept the old band"
    assert status & LOCK_LOST_STICKY, "the sticky loss of lock is not set"
    assert harness.internal("sequencer.attempt") == 0
    harness.finish()


async def outside_bank(dut, name, hz):
    harness = Harness(dut, DESIGN, name, reference_hz=hz)
    await harness.reset()
    harness.note(f"reference {hz / 1e6:.3f} MHz")
    await harness.enable()
    await expect_failure(harness, timeout=120e-6, cause=CAUSE_FINAL_COUNT)
    harness.finish()


@cocotb.test()
async def reference_below_bank(dut):
    lowest = DESIGN.frequency(63, DESIGN.tuning_vctrl[0])
    await outside_bank(dut, "reference_below_bank", (lowest - OUTSIDE_BANK_HZ) / 32)


@cocotb.test()
async def reference_above_bank(dut):
    highest = DESIGN.frequency(0, DESIGN.tuning_vctrl[-1])
    await outside_bank(dut, "reference_above_bank", (highest + OUTSIDE_BANK_HZ) / 32)


@cocotb.test()
async def reference_at_25_mhz(dut):
    harness = Harness(dut, DESIGN, "reference_at_25_mhz", reference_hz=25e6)
    await harness.reset()
    await harness.enable()
    await expect_failure(harness, timeout=120e-6, cause=CAUSE_NINTH_RESTART)
    restarts = harness.internal("sequencer.restarts")
    harness.note(f"cal_fail after {restarts + 1} reference losses")
    assert restarts == 8
    harness.finish()


@cocotb.test()
async def apb_errors(dut):
    harness = Harness(dut, DESIGN, "apb_errors")
    await harness.reset()
    for address in (0x10, 0x40, 0xFC):
        _, error = await harness.read(address)
        assert error == 1, f"read of {address:#x} gave no pslverr"
        assert await harness.write(address, 0) == 1, f"write of {address:#x} gave no pslverr"
    identity, error = await harness.read(ID)
    assert identity == IDENTITY and error == 0, f"ID reads {identity:#x}"

    # Select 3 is refused and toggles nothing
    toggles = harness.values["sel_req"]
    before, _ = await harness.read(CTRL)
    assert await harness.write(CTRL, 3 << 4) == 1, "select 3 gave no pslverr"
    control, error = await harness.read(CTRL)
    assert control == before and error == 0, f"CTRL reads {control:#x} after select 3"
    assert harness.values["sel_req"] == toggles, "select 3 toggled sel_req"
    assert await harness.write(CTRL, 1 << 4) == 0
    control, _ = await harness.read(CTRL)
    assert (control >> 4) & 3 == 1 and harness.values["sel_req"] != toggles
    harness.finish()


async def short_loss(harness):
    """Stop the reference briefly and return it on its old grid; returns the time of return."""
    last = await harness.stop_reference()
    await harness.run(duration=SHORT_LOSS_S)
    returned = last + round((harness.time - last) / REFERENCE_PERIOD_S + 1) * REFERENCE_PERIOD_S
    harness.reference.start(returned)
    await harness.run(until=lambda: harness.time >= returned, timeout=1e-6, what="the return")
    return returned


@cocotb.test()
async def select_write_at_reload(dut):
    harness, _, _ = await cold_start(dut, "select_write_at_reload")
    served = []
    for offset in range(RELOAD_OFFSETS):
        select = 1 + offset % 2

        # Relock, and queue a select change a few cycles before lock
        await short_loss(harness)
        await harness.run(until=lambda: harness.internal("lock_detector.inside_count")
                          == RELOAD_TRIGGER, timeout=20e-6, what="the count before lock")
        triggered = harness.time
        await harness.run(duration=offset * PCLK_PERIOD_S)
        assert await harness.write(CTRL, ENABLE | select << 4) == 0

        # Every request acknowledged and the output enabled on the new select
        try:
            await harness.wait_output(timeout=5e-6)
        except AssertionError:
            raise AssertionError(f"offset {offset}: out_en stayed low, state "
                                 f"{harness.internal('sequencer.state')}") from None
        toggles = len(harness.changes("sel_req", triggered))
        loaded = harness.loop.loaded_select
        harness.note(f"offset {offset}: write {(harness.written - triggered) * 1e9:.0f} ns after "
                     f"the trigger, {toggles} sel_req toggles, select {loaded} loaded")
        assert loaded == select, f"offset {offset}: post-divider loaded {loaded}, {select} written"
        assert toggles in (1, 2), f"offset {offset}: {toggles} sel_req toggles"
        if toggles == 1:
            served.append(offset)
        await harness.run(duration=0.5e-6)

    # One toggle served both at least once
    harness.note(f"a change and a request served by one toggle at offsets {served}")
    assert served, "no write met the reload request"
    harness.finish()


async def watch_inputs(harness, paths):
    """Record every change of the given signals that does not come with a rising ref_clk edge."""
    handles = {path: harness.handle(path) for path in paths}
    levels = {path: int(handle.value) for path, handle in handles.items()}
    while True:
        await First(*(handle.value_change for handle in handles.values()))
        now = get_sim_time(unit="ps")
        for path, handle in handles.items():
            level = int(handle.value)
            if level != levels[path] and now != harness.rise_ps:
                harness.violate(f"{path} changed to {level} "
                                f"{(now - harness.rise_ps) / 1000:.3f} ns after a ref_clk edge")
            levels[path] = level


async def loss_at_step(harness, step):
    """Stop the reference and return it so that ref_lost rises at one step of its period."""
    visited = set()
    lost = False
    last = await harness.stop_reference()
    returned = last + 5 * REFERENCE_PERIOD_S + step * REFERENCE_PERIOD_S / LOSS_STEPS
    harness.reference.start(returned)

    # States passed through until the relock or the new search
    end = returned + 0.4e-6
    while harness.time < end:
        visited.add(harness.internal("sequencer.state"))
        lost = lost or harness.internal("ref_lost") == 1
        await harness.step(end)
    return lost, visited


async def reach_state(harness, name):
    """Bring a locked loop to the named state, ready for a loss."""
    if name == "locked":
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_LOCKED,
                          timeout=1e-6, what="the locked state")
    elif name == "select":
        await short_loss(harness)
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_SELECT,
                          timeout=20e-6, what="the select state")
    elif name == "relock":
        await short_loss(harness)
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_RELOCK
                          and harness.internal("ref_lost") == 0
                          and harness.internal("lost_reset_n") == 1,
                          timeout=1e-6, what="the relock state")
    elif name == "acquire":
        assert await harness.write(CTRL, ENABLE | RESTART) == 0
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_ACQUIRE,
                          timeout=40e-6, what="the acquire state")
    elif name == "late":
        await harness.run(duration=HELD_S)
        shift = 0.0
        while harness.internal("sequencer.state") != STATE_LATE:
            shift -= 5e6
            assert shift > -400e6, "the loop followed a 400 MHz drift"
            harness.loop.shift_tuning(shift)
            await harness.run(duration=0.2e-6)
        harness.loop.shift_tuning(0.0)
    else:
        assert await harness.write(CTRL, ENABLE | RESTART) == 0
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_COUNT
                          and harness.internal("sequencer.timer") >= 100,
                          timeout=40e-6, what="a search count")


async def loss_across_period(dut, name):
    case = f"loss_across_period_{name}"
    harness, _, _ = await cold_start(dut, case)
    cocotb.start_soon(watch_inputs(harness, SEQUENCER_INPUTS))
    expected = STATE_HOLD if name == "calibration" else STATE_RELOCK
    for step in range(LOSS_STEPS):
        await reach_state(harness, name)
        state = harness.internal("sequencer.state")
        lost, visited = await loss_at_step(harness, step)
        cal_fail = harness.internal("sequencer.cal_fail")
        harness.note(f"step {step}/{LOSS_STEPS}: loss from state {state}, ref_lost "
                     f"{'rose' if lost else 'stayed low'}, states {sorted(visited)}, "
                     f"cal_fail {cal_fail}")

        # The loss leads to the relock or the search's hold, never to off or failed
        assert lost, f"step {step}: ref_lost did not rise"
        assert expected in visited, f"step {step}: state {expected} not reached"
        assert not visited & {STATE_OFF, STATE_FAIL}, f"step {step}: states {sorted(visited)}"
        assert cal_fail == 0, f"step {step}: cal_fail set"
        await harness.wait_output(timeout=60e-6)
        await locked_and_enabled(harness)
    harness.finish()


for _state in ("locked", "select", "relock", "acquire", "late", "calibration"):
    globals()[f"loss_across_period_{_state}"] = named_case(loss_across_period, "loss_across_period", _state)


async def excursion(harness):
    """Step the bank away until the detector drops lock, then step it back."""
    harness.loop.shift_tuning(EXCURSION_HZ)
    await harness.run(until=lambda: harness.internal("locked") == 0, timeout=2e-6,
                      what="loss of lock in the excursion")
    harness.loop.shift_tuning(0.0)
    await harness.run(duration=0.1e-6)
    state = harness.internal("sequencer.state")
    attempt = harness.internal("sequencer.attempt")
    harness.note(f"lock lost in an excursion, state {state}, attempt {attempt}")
    return state, attempt


@cocotb.test()
async def retry_cleared_after_hold(dut):
    harness, _, _ = await cold_start(dut, "retry_cleared_after_hold")

    # Early loss at start-up, recalibrated once
    await excursion(harness)
    await harness.wait_output(timeout=60e-6)
    await harness.run(duration=HOLD_AFTER_RETRY_S)
    harness.note(f"lock held {HOLD_AFTER_RETRY_S * 1e6:.0f} us, attempt "
                 f"{harness.internal('sequencer.attempt')}")

    # Reference loss and relock
    last = await harness.stop_reference()
    await harness.run(duration=LOCKED_LOSS_S)
    returned = last + round((harness.time - last) / REFERENCE_PERIOD_S + 1) * REFERENCE_PERIOD_S
    harness.reference.start(returned)
    await harness.wait_output(timeout=20e-6)
    harness.note("relocked after a 10 us loss")

    # Short excursion after the relock, a first early loss since the hold
    state, _ = await excursion(harness)
    assert state != STATE_FAIL, "the excursion after the relock ended in cal_fail"
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    harness.finish()


async def align_pclk(harness, phase):
    """Shift pclk so that the write queued next lands phase after a reference edge."""
    await harness.run(until=lambda: harness.pclk_level == 1
                      and abs(harness.next_pclk - harness.time - PCLK_PERIOD_S / 2) < 1e-12,
                      timeout=1e-6, what="a rising pclk edge")

    # The queued write's edge comes 2 pclk cycles after this rise
    edge = harness.time + 2 * PCLK_PERIOD_S
    offset = (edge - harness.last_rise) % REFERENCE_PERIOD_S
    harness.shift_pclk((phase - offset) % REFERENCE_PERIOD_S)


@cocotb.test()
async def reenable_at_eight_phases(dut):
    harness, _, _ = await cold_start(dut, "reenable_at_eight_phases")
    misses = []
    for step in range(PHASES):
        # Disable and re-enable back to back
        await align_pclk(harness, PHASE_MARGIN_S + step * REFERENCE_PERIOD_S / PHASES)
        disabled, enabled = await harness.write_pair(CTRL, 0, ENABLE)
        phase = (disabled - harness.last_rise) % REFERENCE_PERIOD_S
        await harness.run(until=lambda: harness.time > enabled + 1e-6
                          and harness.values["out_en"] == 1, timeout=60e-6, what="out_en")

        # The first rise of out_en comes after a sel_req toggle and its 4 reference cycles
        rise = harness.first("out_en", 1, disabled)
        toggles = harness.changes("sel_req", disabled, rise)
        harness.note(f"phase {step}/8: disabled {phase * 1e9:.2f} ns after a reference edge, "
                     f"enabled {(enabled - disabled) * 1e9:.0f} ns later, out_en rose "
                     f"{(rise - enabled) * 1e6:.3f} us after it with {len(toggles)} sel_req "
                     f"toggles between")
        if not toggles:
            misses.append(f"phase {step}: out_en rose without the sel_req reload")
        elif rise - toggles[-1] < SELECT_WAIT_CYCLES * REFERENCE_PERIOD_S:
            misses.append(f"phase {step}: out_en rose {(rise - toggles[-1]) * 1e9:.1f} ns "
                          "after the reload")
        await locked_and_enabled(harness)
    assert not misses, "; ".join(misses)
    harness.finish()


@cocotb.test()
async def lock_on_fresh_samples(dut):
    harness, _, _ = await cold_start(dut, "lock_on_fresh_samples")
    for loss in range(1, FRESH_LOSSES + 1):
        # Short loss, returned in phase with the divider
        await harness.stop_reference()
        await harness.run(duration=loss * FRESH_LOSS_S)
        seen = harness.divider_rises[1]
        await harness.run(until=lambda: harness.divider_rises[1] != seen, timeout=1e-6,
                          what="a divider edge")
        previous, latest = harness.divider_rises
        returned = 2 * latest - previous
        harness.reference.start(returned)

        # Release of the detector's clear, on a reference edge
        await harness.run(until=lambda: harness.time > returned
                          and harness.internal("lost_reset_n") == 1, timeout=1e-6,
                          what="the detector's release")
        released = harness.last_rise

        # Hold the lock count to the samples taken since the release, less the latency
        excess = []

        def counted_fresh():
            edges = sum(1 for time, _ in harness.samples[-200:] if time > released)
            count = harness.internal("lock_detector.inside_count")
            if count > max(0, edges - SYNCHRONISER_EDGES):
                excess.append((edges, count))
            return harness.values["locked"] == 1

        await harness.run(until=counted_fresh, timeout=20e-6, what=f"relock after loss {loss}")
        assert not excess, (f"loss {loss}: the lock count read {excess[0][1]} "
                            f"{excess[0][0]} edges after the release")
        rise = harness.first("locked", 1, returned)

        # Samples taken after the release, of which all but the last two reached the count
        taken = [inside for time, inside in harness.samples if released < time <= rise]
        fresh = 0
        for inside in reversed(taken):
            if not inside:
                break
            fresh += 1
        counted = len(taken) - SYNCHRONISER_EDGES
        harness.note(f"loss of {loss * FRESH_LOSS_S * 1e9:.0f} ns: locked {len(taken)} edges "
                     f"after the release, {counted} samples counted, {fresh} in the window")
        assert counted >= LOCK_CYCLES, f"loss {loss}: locked on {counted} fresh samples"
        assert fresh >= LOCK_CYCLES, f"loss {loss}: locked on {fresh} in-window samples"
        await harness.wait_output(timeout=5e-6)
        await harness.run(duration=1e-6)
    harness.finish()


@cocotb.test()
async def first_lock_timeout(dut):
    harness = Harness(dut, DESIGN, "first_lock_timeout")
    await harness.reset()
    await harness.enable()

    # Move the bank out of reach each time the loop closes, and back for each search
    for attempt in (1, 2):
        await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_ACQUIRE,
                          timeout=40e-6, what=f"loop closure {attempt}")
        closed = harness.time
        harness.loop.shift_tuning(UNREACHABLE_HZ)
        await harness.run(until=lambda: harness.internal("sequencer.state") != STATE_ACQUIRE,
                          timeout=20e-6, what=f"the end of acquisition {attempt}")
        waited = (harness.time - closed) / REFERENCE_PERIOD_S
        state = harness.internal("sequencer.state")
        harness.note(f"attempt {attempt}: no lock, state {state} after {waited:.0f} cycles")
        assert 1020 <= waited <= 1030, f"attempt {attempt}: timeout after {waited:.0f} cycles"
        harness.loop.shift_tuning(0.0)
    await expect_failure(harness, timeout=1e-6, cause=CAUSE_SECOND_ATTEMPT)
    harness.finish()


@cocotb.test()
async def early_loss_twice(dut):
    harness, _, _ = await cold_start(dut, "early_loss_twice")

    # Two losses of lock, each within 4096 cycles of its lock
    state, attempt = await excursion(harness)
    assert attempt == 1 and state != STATE_FAIL, f"state {state}, attempt {attempt}"
    await harness.wait_output(timeout=60e-6)
    state, _ = await excursion(harness)
    assert state == STATE_FAIL, f"state {state} after the second early loss"
    await harness.run(duration=2e-6)
    status = await harness.status()
    cause = (status >> CAUSE_SHIFT) & 3
    harness.note(f"STATUS {status:#x}, cause {cause}")
    assert status & CAL_FAIL and cause == CAUSE_SECOND_ATTEMPT, f"STATUS reads {status:#x}"
    assert harness.values["out_en"] == 0 and harness.values["pump_en"] == 0
    harness.finish()


@cocotb.test()
async def restart_recalibrates(dut):
    harness, _, _ = await cold_start(dut, "restart_recalibrates")
    rises = harness.out_en_rises
    assert await harness.write(CTRL, ENABLE | RESTART) == 0
    written = harness.written
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_COUNT,
                      timeout=5e-6, what="a search count after the restart")
    assert harness.values["out_en"] == 0, "out_en stayed high through the restart"
    control, _ = await harness.read(CTRL)
    assert not control & RESTART, f"CTRL reads {control:#x} with restart held"
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    relocked = harness.first("locked", 1, written) - written
    harness.note(f"locked again {relocked * 1e6:.2f} us after the restart")
    assert harness.out_en_rises == rises + 1
    harness.finish()


@cocotb.test()
async def status_and_control_read_back(dut):
    harness, _, _ = await cold_start(dut, "status_and_control_read_back")

    # State while locked, once the snapshot has crossed
    await harness.run(duration=1e-6)
    status = await locked_and_enabled(harness)
    state = (status >> 8) & 0xF
    assert state == STATE_LOCKED, f"STATUS names state {state}"

    # Sticky loss of lock, set by a late loss that locks again on the held band
    band = harness.values["band"]
    await harness.run(duration=HELD_S)
    state, _ = await excursion(harness)
    assert state == STATE_LATE, f"state {state} after a late loss, late wait expected"
    await harness.wait_output(timeout=10e-6)
    assert harness.values["band"] == band, "the late loss did not keep the band"
    assert harness.first("precharge", 1, harness.time - 10e-6) is None, "the loop recalibrated"
    status = await harness.status()
    assert status & LOCK_LOST_STICKY, f"STATUS reads {status:#x} after a loss of lock"
    assert await harness.write(STATUS, LOCK_LOST_STICKY) == 0
    status = await harness.status()
    assert not status & LOCK_LOST_STICKY, f"STATUS reads {status:#x} after the clear"

    # Forced band and its code
    assert await harness.write(CTRL, ENABLE | 1 << 12 | band << 16) == 0
    control, _ = await harness.read(CTRL)
    harness.note(f"STATUS {status:#x}, CTRL {control:#x} with band {band} forced")
    assert control & (1 << 12) and (control >> 16) & 0x3F == band, f"CTRL reads {control:#x}"
    harness.finish()


@cocotb.test()
async def long_loss_while_locked(dut):
    harness, _, _ = await cold_start(dut, "long_loss_while_locked")
    band = harness.values["band"]
    last = await harness.stop_reference()
    await harness.run(duration=SEARCH_LOSS_S)
    status = await harness.status()
    assert status & REF_LOST, f"STATUS reads {status:#x} during the loss"
    assert harness.values["band"] == band, "the band moved during the loss"
    assert harness.values["out_en"] == 0 and harness.values["pump_en"] == 0, "output or pump on"

    # Relock from the held band and the drooped filter
    returned = await return_to_relock(harness, last)
    relock = harness.first("locked", 1, returned) - returned
    harness.note(f"relocked {relock * 1e6:.2f} us after a 200 us loss, vctrl "
                 f"{harness.loop.vctrl:.3f} V")
    await locked_and_enabled(harness)
    assert harness.values["band"] == band, "the relock moved the band"
    harness.finish()


async def loss_in_state(dut, name, target):
    harness = Harness(dut, DESIGN, f"loss_in_{name}")
    await harness.reset()
    await harness.enable()
    await harness.run(until=lambda: harness.internal("sequencer.state") == target,
                      timeout=30e-6, what=f"the {name} state")
    await harness.stop_reference()
    await harness.run(duration=1e-6)
    assert harness.values["precharge"] == 1, "the precharge was released"
    harness.reference.start(harness.time + 1e-9)
    await harness.run(until=lambda: harness.internal("sequencer.state") == STATE_HOLD,
                      timeout=1e-6, what="the hold state")
    await harness.wait_output(timeout=60e-6)
    await locked_and_enabled(harness)
    restarts = harness.internal("sequencer.restarts")
    harness.note(f"locked on band {harness.values['band']} after {restarts} restart")
    assert restarts == 1, f"{restarts} restarts counted for one loss"
    harness.finish()


@cocotb.test()
async def loss_in_bias(dut):
    await loss_in_state(dut, "bias", STATE_BIAS)


@cocotb.test()
async def loss_in_settle(dut):
    await loss_in_state(dut, "settle", STATE_SETTLE)


@cocotb.test()
async def search_keeps_bit_at_256(dut):
    harness = Harness(dut, DESIGN, "search_keeps_bit_at_256")

    # Put band 32 on the target at vmid, so that the first window counts 256
    target = DESIGN.target_hz
    harness.loop.shift_tuning(target + KEEP_OFFSET_HZ - DESIGN.frequency(32, DESIGN.vmid_v))
    await harness.reset()
    await harness.enable()
    await harness.run(until=lambda: search_window(harness, 0), timeout=30e-6,
                      what="the first search window")
    await harness.run(until=lambda: harness.internal("sequencer.timer")
                      == SEARCH_WINDOW_CYCLES - 1, timeout=5e-6, what="the window's last cycle")
    count = harness.internal("sequencer.window_count")
    await harness.run(until=lambda: harness.internal("sequencer.state") != STATE_COUNT,
                      timeout=1e-6, what="the window's end")
    band = harness.internal("sequencer.band")
    harness.note(f"first window counted {count}, next trial band {band}")
    assert count == SEARCH_WINDOW_CYCLES, f"the first window counted {count}, 256 wanted"
    assert band & 32, f"bit 5 dropped at a count of {count}"
    harness.finish()
