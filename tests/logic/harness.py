"""Closed loop of shalor_ctrl around the loop model"""

import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model import Loop

# Register offsets and fields
CTRL = 0x00
STATUS = 0x04
BAND = 0x08
ID = 0x0C
IDENTITY = 0x5348_4C01
ENABLE = 1 << 0
LOCKED = 1 << 0
CAL_DONE = 1 << 1
CAL_FAIL = 1 << 2
REF_LOST = 1 << 3
LOCK_LOST_STICKY = 1 << 4
REF_LOST_STICKY = 1 << 5

# Causes of cal_fail in STATUS bits 13:12
CAUSE_SHIFT = 12
CAUSE_FINAL_COUNT = 1
CAUSE_NINTH_RESTART = 2
CAUSE_SECOND_ATTEMPT = 3

# Sequencer states, as in the RTL
STATE_OFF = 0
STATE_WAIT = 1
STATE_BIAS = 2
STATE_SETTLE = 3
STATE_COUNT = 4
STATE_HOLD = 5
STATE_ACQUIRE = 6
STATE_SELECT = 7
STATE_LOCKED = 8
STATE_LATE = 9
STATE_RELOCK = 10
STATE_FAIL = 11

PCLK_PERIOD_S = 10e-9
PROGRESS_S = 20e-6
LOCK_CYCLES = 64

# Allow the lock detector's synchroniser and loss count before the output must close
OUTSIDE_LIMIT = 8

# Allow the watchdog's 4 cycles and its synchronisers before the output must close
QUIET_LIMIT_S = 80e-9

OUTPUTS = ("band", "bias_en", "precharge", "pump_en", "out_en", "postdiv_sel", "sel_req",
           "locked")
MODEL_NAMES = {"band": "band", "bias_en": "bias_en", "precharge": "precharge",
               "pump_en": "pump_en", "out_en": "out_en", "postdiv_sel": "select",
               "sel_req": "sel_req"}


def ps(seconds):
    return int(round(seconds * 1e12))


class Reference:
    """Reference clock as a schedule of rising edges, with stops and returns."""

    def __init__(self, hz):
        self.period = 1.0 / hz
        self.next_rise = None
        self.next_fall = None

    def stop(self):
        self.next_rise = None

    def start(self, at, hz=None):
        if self.next_fall is not None and at <= self.next_fall:
            raise ValueError(f"the reference cannot return at {at:.9g} s, before its last fall")
        if hz is not None:
            self.period = 1.0 / hz
        self.next_rise = at

    def next_edge(self):
        times = [t for t in (self.next_rise, self.next_fall) if t is not None]
        return min(times) if times else math.inf


class Harness:
    """One case: the RTL in Icarus and the model, advanced together edge by edge."""

    def __init__(self, dut, parameters, name, reference_hz=125e6, reference_running=True,
                 report=None):
        self.dut = dut
        self.name = name
        self.loop = Loop(parameters)
        self.parameters = parameters
        self.reference = Reference(reference_hz)
        self.reference_running = reference_running
        self.report = report or (lambda text: dut._log.info(text))
        self.violations = []
        self.trace = []

        # Time bookkeeping
        self.start_ps = 0
        self.now_ps = 0
        self.next_pclk = PCLK_PERIOD_S / 2
        self.pclk_level = 0

        # APB
        self.pending = []
        self.transfer = None
        self.written = None
        self.apb_phase = "idle"

        # Observed outputs and the bench's own lock tracker
        self.values = {}
        self.fresh = 0
        self.outside = 0
        self.last_rise = None
        self.rise_ps = None
        self.samples = []
        self.divider_rises = (None, None)
        self.out_en_rises = 0
        self.out_en_falls = 0
        self.up_written = 0
        self.dn_written = 0

    # Logging

    def note(self, text):
        self.report(f"{self.name}: {text}")

    def violate(self, text):
        self.violations.append(f"{self.time * 1e6:.3f} us: {text}")
        self.note(f"violation: {text}")

    @property
    def time(self):
        return (self.now_ps - self.start_ps) * 1e-12

    # Start

    async def reset(self):
        dut = self.dut
        for name in ("ref_clk", "div_clk", "pclk", "up_wide", "dn_wide", "psel", "penable",
                     "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.presetn.value = 0
        await Timer(20, unit="ns")
        dut.presetn.value = 1
        await Timer(1, unit="ns")
        self.now_ps = self.start_ps = int(get_sim_time(unit="ps"))
        self.reference.next_rise = 0.5e-9 if self.reference_running else None
        await ReadOnly()
        self.values = {}
        self.observe()
        self.note("reset released")

    # Outputs

    def read_outputs(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in OUTPUTS}

    def handle(self, path):
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        return handle

    def internal(self, path):
        return int(self.handle(path).value)

    # Main loop

    async def run(self, duration=None, until=None, timeout=None, what="condition"):
        """Advance by duration, or until a condition holds, failing the case past the timeout."""
        end = self.time + (duration if duration is not None else timeout)
        progress = self.time + PROGRESS_S
        while True:
            if self.time >= progress:
                self.note(f"at {self.time * 1e6:.0f} us")
                progress += PROGRESS_S
            if until is not None and until():
                return True
            if self.time >= end:
                if until is not None:
                    raise AssertionError(f"{what} not reached within {timeout * 1e6:.1f} us")
                return True
            await self.step(end)

    async def step(self, end):
        """Apply every event of the next instant, then read the outputs once."""
        loop = self.loop
        t_model = loop.next_event()
        t = min(t_model, self.reference.next_edge(), self.next_pclk, end)
        # Move at least one step, since an end off the picosecond grid would otherwise stall
        target = max(self.start_ps + ps(t), self.now_ps + 1)
        await Timer(target - self.now_ps, unit="ps")
        self.now_ps = target

        clocked = False
        while True:
            t_model = loop.next_event()
            t_reference = self.reference.next_edge()
            t = min(t_model, t_reference, self.next_pclk)
            if self.start_ps + ps(t) > self.now_ps:
                break
            if t == t_model:
                # Model event, with any divider edge it makes
                for _, _, level in loop.advance(t):
                    self.dut.div_clk.value = level
                    if level:
                        self.divider_rises = (self.divider_rises[-1], t)
                    clocked = clocked or level == 0
            elif t == t_reference:
                loop.advance(t)
                clocked = self.reference_edge(t) or clocked
            else:
                loop.advance(t)
                clocked = self.pclk_edge() or clocked

            # Window flags into the RTL
            if loop.up_wide != self.up_written:
                self.dut.up_wide.value = self.up_written = loop.up_wide
            if loop.dn_wide != self.dn_written:
                self.dut.dn_wide.value = self.dn_written = loop.dn_wide

        if clocked:
            await ReadOnly()
            self.observe()

        # Output held high on a silent reference
        if (self.values.get("out_en") and self.last_rise is not None
                and self.time - self.last_rise > QUIET_LIMIT_S):
            self.violate("out_en high with no reference edge for "
                         f"{(self.time - self.last_rise) * 1e9:.0f} ns")
            self.last_rise = self.time

    def reference_edge(self, t):
        reference = self.reference
        if reference.next_fall is not None and t == reference.next_fall:
            reference.next_fall = None
            self.dut.ref_clk.value = 0
            return False

        # Track lock from the model's window flags before the edge
        if self.last_rise is not None and t - self.last_rise > 1.5 * reference.period:
            self.fresh = 0
        if self.loop.up_wide or self.loop.dn_wide:
            self.fresh = 0
            self.outside += 1
            if self.values.get("out_en") and self.outside >= OUTSIDE_LIMIT:
                self.violate(f"out_en high after {self.outside} cycles outside the window")
        else:
            self.fresh += 1
            self.outside = 0
        self.last_rise = t
        self.rise_ps = self.now_ps
        self.samples.append((t, self.fresh > 0))

        self.loop.reference_edge()
        self.dut.ref_clk.value = 1
        reference.next_fall = t + reference.period / 2
        if reference.next_rise is not None:
            reference.next_rise = t + reference.period
        return True

    def pclk_edge(self):
        self.pclk_level ^= 1
        self.next_pclk += PCLK_PERIOD_S / 2
        self.dut.pclk.value = self.pclk_level
        if self.pclk_level:
            if self.apb_phase == "access":
                self.transfer["edge"] = self.time
            return True
        self.apb_falling_edge()
        return False

    def shift_pclk(self, seconds):
        """Stretch the present pclk phase, which moves every later pclk edge against ref_clk."""
        self.next_pclk += seconds

    def observe(self):
        """Read the outputs after the edges, and hand any change to the model."""
        values = self.read_outputs()
        changes = {name: value for name, value in values.items() if value != self.values.get(name)}
        if not changes:
            return
        previous = self.values
        self.values = values
        for name, value in changes.items():
            self.trace.append((self.time, name, value))

        # Output enable rules
        if changes.get("out_en") == 1:
            self.out_en_rises += 1
            if self.fresh < LOCK_CYCLES:
                self.violate(f"out_en rose after {self.fresh} fresh in-window cycles")
            if self.loop.loaded_select != values["postdiv_sel"]:
                self.violate(f"out_en rose with select {self.loop.loaded_select} loaded in the "
                             f"post-divider and {values['postdiv_sel']} written")
        if changes.get("out_en") == 0 and previous.get("out_en") == 1:
            self.out_en_falls += 1
        if changes.get("bias_en") == 0 and previous.get("out_en"):
            self.violate("bias_en fell while out_en was still high")
        if changes.get("bias_en") == 0 and self.loop.output_active:
            self.violate("bias_en fell while the post-divider's output gate was open")

        controls = {MODEL_NAMES[name]: value for name, value in changes.items()
                    if name in MODEL_NAMES}
        for name in ("bias_en", "precharge", "pump_en", "out_en", "sel_req"):
            if name in controls:
                controls[name] = bool(controls[name])
        self.loop.set_controls(**controls)

    # APB

    def apb_falling_edge(self):
        dut = self.dut
        if self.apb_phase == "setup":
            dut.penable.value = 1
            self.apb_phase = "access"
            return
        if self.apb_phase == "access":
            self.apb_phase = "done"
            if not (self.transfer.get("chained") and self.pending):
                return

            # Go straight to the next transfer's setup, as APB allows
            dut.psel.value = 0
            dut.penable.value = 0
            self.transfer["complete"] = True
            self.transfer = None
            self.apb_phase = "idle"
        if self.apb_phase == "done":
            dut.psel.value = 0
            dut.penable.value = 0
            self.transfer["complete"] = True
            self.transfer = None
            self.apb_phase = "idle"
        if self.apb_phase == "idle" and self.pending:
            self.transfer = self.pending.pop(0)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(self.transfer["write"])
            dut.paddr.value = self.transfer["address"]
            dut.pwdata.value = self.transfer["data"]
            self.apb_phase = "setup"

    async def apb(self, address, data=0, write=False, chained=False):
        transfer = {"address": address, "data": data, "write": write, "complete": False,
                    "chained": chained}
        self.pending.append(transfer)

        # Sample the response in the access phase, before the completing edge
        while self.transfer is not transfer or self.apb_phase != "done":
            await self.step(math.inf)
        transfer["prdata"] = int(self.dut.prdata.value)
        transfer["pslverr"] = int(self.dut.pslverr.value)
        transfer["time"] = self.time
        while not transfer["complete"]:
            await self.step(math.inf)
        return transfer

    async def write(self, address, data):
        transfer = await self.apb(address, data, write=True)
        self.written = transfer["edge"]
        return transfer["pslverr"]

    async def write_pair(self, address, first, second):
        """Two writes back to back, the second's setup on the first's access edge."""
        leading = {"address": address, "data": first, "write": True, "complete": False,
                   "chained": True}
        self.pending.append(leading)
        second_edge = await self.apb(address, second, write=True)
        self.written = second_edge["edge"]
        return leading["edge"], second_edge["edge"]

    async def read(self, address):
        transfer = await self.apb(address)
        return transfer["prdata"], transfer["pslverr"]

    async def status(self):
        value, _ = await self.read(STATUS)
        return value

    # Common sequences

    async def enable(self, select=0):
        return await self.write(CTRL, ENABLE | (select << 4))

    async def wait_output(self, timeout):
        await self.run(until=lambda: self.values.get("out_en") == 1, timeout=timeout,
                       what="out_en")

    async def stop_reference(self):
        """Stop the reference after its present cycle; returns the time of its last edge."""
        self.reference.stop()
        await self.run(duration=self.reference.period)
        return self.last_rise

    def first(self, name, value, after=0.0):
        for time, signal, level in self.trace:
            if signal == name and level == value and time >= after:
                return time
        return None

    def changes(self, name, after, before=None):
        """Times at which an output changed, after one time and before another."""
        return [time for time, signal, _ in self.trace
                if signal == name and time > after and (before is None or time < before)]

    def finish(self):
        if self.violations:
            raise AssertionError("; ".join(self.violations))
        self.note("passed")
