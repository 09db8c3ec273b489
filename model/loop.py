"""Event-driven loop"""

import math

import numpy as np

from model.parameters import CODES, Parameters

# Events closer than this count as one instant, in s
TOLERANCE_S = 1e-15

# Look this far ahead at a time for the next oscillator edge
HORIZON_S = 1e-6

# Divider input phase, in oscillator cycles, at which div_clk falls and rises
FALL_PHASE = 16.0
RISE_PHASE = 32.0

# The post-divider's 1.0 GHz clock rises every 4 oscillator cycles
TICK_CYCLES = 4.0

# Queued events at the same instant run in this order
ORDER = {"bias": 0, "div_edge": 1, "dn_set": 2, "reset": 3, "up_sample": 4, "dn_sample": 5}

CONTROLS = ("band", "bias_en", "precharge", "pump_en", "select", "sel_req", "out_en")


def _grow(rate, span):
    # Integral of exp(rate t) from 0 to span
    x = rate * span
    if abs(x) < 1e-5:
        return span * (1.0 + x / 2.0 + x * x / 6.0)
    return math.expm1(x) / rate


def _grow_twice(rate, span):
    # Double integral of exp(rate t) from 0 to span
    x = rate * span
    if abs(x) < 1e-2:
        return span * span * (0.5 + x / 6.0 + x * x / 24.0 + x ** 3 / 120.0 + x ** 4 / 720.0)
    return (math.expm1(x) - x) / (rate * rate)


class Segment:
    """Exact filter trajectory while the pump current and the tuning are affine in vctrl.

    The node equations are C2 dv/dt = a + g v - (v - v1)/R - G (v - vmid) and
    C1 dv1/dt = (v - v1)/R, with v the control voltage and v1 the voltage of C1.
    """

    __slots__ = ("v", "v1", "q", "rates", "weights", "drops")

    def __init__(self, v, v1, current, slope, conductance, vmid, resistance, c1, c2):
        self.v = v
        self.v1 = v1

        # Build the 2x2 system
        p = (slope - 1.0 / resistance - conductance) / c2
        q = 1.0 / (resistance * c2)
        r = 1.0 / (resistance * c1)
        s = -r
        b0 = (current + conductance * vmid) / c2
        w0 = p * v + q * v1 + b0
        w1 = r * v + s * v1

        # Take the larger root first and the smaller from the product, to keep both accurate.
        # The discriminant is a square plus q r, so the roots are always real and distinct.
        half = (p + s) / 2.0
        root = math.sqrt(((p - s) / 2.0) ** 2 + q * r)
        large = half - root if half <= 0 else half + root
        small = (p * s - q * r) / large
        rates = (small, large)

        # Project the initial derivative on the eigenvectors (q, rate - p)
        determinant = q * (rates[1] - rates[0])
        c_first = ((rates[1] - p) * w0 - q * w1) / determinant
        c_second = (-(rates[0] - p) * w0 + q * w1) / determinant
        self.q = q
        self.rates = rates
        self.weights = (c_first, c_second)
        self.drops = (rates[0] - p, rates[1] - p)

    def at(self, span):
        """Control voltage, C1 voltage and the integral of the control voltage after span."""
        (l0, l1), (c0, c1) = self.rates, self.weights
        g0, g1 = _grow(l0, span), _grow(l1, span)
        v = self.v + self.q * (c0 * g0 + c1 * g1)
        v1 = self.v1 + self.drops[0] * c0 * g0 + self.drops[1] * c1 * g1
        area = self.v * span + self.q * (c0 * _grow_twice(l0, span) + c1 * _grow_twice(l1, span))
        return v, v1, area

    def voltage(self, span):
        (l0, l1), (c0, c1) = self.rates, self.weights
        return self.v + self.q * (c0 * _grow(l0, span) + c1 * _grow(l1, span))

    def slope(self, span):
        (l0, l1), (c0, c1) = self.rates, self.weights
        return self.q * (c0 * math.exp(l0 * span) + c1 * math.exp(l1 * span))

    def area(self, span):
        (l0, l1), (c0, c1) = self.rates, self.weights
        return self.v * span + self.q * (c0 * _grow_twice(l0, span) + c1 * _grow_twice(l1, span))

    def turning_point(self):
        """Time at which the control voltage stops and turns, or None."""
        (l0, l1), (c0, c1) = self.rates, self.weights
        if c0 == 0.0 or c1 == 0.0 or l0 == l1:
            return None
        ratio = -c1 / c0
        if ratio <= 0:
            return None
        span = math.log(ratio) / (l0 - l1)
        return span if span > 0 else None

    def leaves(self, low, high, span):
        """First time within span at which the control voltage reaches low or high, with that bound."""
        stops = [0.0]
        turn = self.turning_point()
        if turn is not None and turn < span:
            stops.append(turn)
        stops.append(span)

        # Search each monotone stretch in turn
        for start, stop in zip(stops, stops[1:]):
            end = self.voltage(stop)
            if end > high or end < low:
                bound = high if end > high else low
                return _solve(lambda t: self.voltage(t) - bound, self.slope, start, stop), bound
        return None


def _solve(function, derivative, low, high):
    # Newton's method kept inside a bracket over which the function is monotone
    f_low, f_high = function(low), function(high)
    if f_low == 0.0:
        return low
    if f_high == 0.0:
        return high
    rising = f_high > f_low
    guess = low + (high - low) * f_low / (f_low - f_high)
    for _ in range(200):
        value = function(guess)
        if value == 0.0:
            return guess
        if (value > 0) == rising:
            high = guess
        else:
            low = guess
        gradient = derivative(guess)
        step = guess - value / gradient if gradient != 0.0 else math.nan
        if not low < step < high:
            step = (low + high) / 2.0
        if abs(step - guess) <= 1e-15 * abs(guess) or high - low <= 1e-15 * abs(high):
            return step
        guess = step
    return guess


class Loop:
    """The loop from the reference input to the divider output, advanced from event to event."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            raise TypeError(f"Loop needs Parameters, got {type(parameters).__name__}")
        p = self.parameters = parameters
        self.time = 0.0

        # Controls at reset
        self.band = 32
        self.bias_en = False
        self.precharge = False
        self.pump_en = False
        self.select = 0
        self.sel_req = False
        self.out_en = False

        # Filter, oscillator and divider
        self.vctrl_value = 0.0
        self.c1_voltage = 0.0
        self.phase = FALL_PHASE
        self.div_clk = 0
        self.bias_ready = False
        self.tuning_shift_hz = 0.0

        # Detector and its samplers
        self.up = False
        self.dn = False
        self.reset_pending = False
        self.up_wide = 0
        self.dn_wide = 0

        # Post-divider synchronisers
        self.out_first = self.out_second = False
        self.sel_first = self.sel_second = self.sel_seen = False
        self.loaded_select = 0

        # Pending events as [time, order, kind, value]
        self.queue = []
        self.plan = None

        # Cut vctrl into pieces over which pump currents and tuning are affine
        self.grid = np.union1d(p.pump_vctrl, p.tuning_vctrl)
        self.pump_pieces = {
            name: _pieces(self.grid, p.pump_vctrl, getattr(p, name))
            for name in ("pump_up_a", "pump_dn_a", "pump_leakage_a")
        }
        self.tuning_pieces = {}
        self.piece = self._piece_of(self.vctrl_value, 0.0)

    # Observed values

    @property
    def vctrl(self):
        return self.vctrl_value

    @property
    def running(self):
        """The oscillator runs once the bias has settled."""
        return self.bias_en and self.bias_ready

    @property
    def frequency(self):
        if not self.running:
            return 0.0
        intercept, slope = self._tuning(self.piece)
        return intercept + slope * self.vctrl_value

    @property
    def output_active(self):
        return bool(self.out_second and self.running)

    # Controls

    def set_controls(self, **controls):
        """Set any of the logic's outputs at the present time."""
        unknown = sorted(set(controls) - set(CONTROLS))
        if unknown:
            raise TypeError(f"unknown controls: {', '.join(unknown)}")
        if "band" in controls:
            band = controls["band"]
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < CODES:
                raise ValueError(f"band must be an integer from 0 to {CODES - 1}, got {band!r}")
            self.band = int(band)
        if "select" in controls:
            select = controls["select"]
            if isinstance(select, bool) or not isinstance(select, (int, np.integer)) or not 0 <= select <= 3:
                raise ValueError(f"select must be an integer from 0 to 3, got {select!r}")
            self.select = int(select)
        for name in ("precharge", "pump_en", "sel_req", "out_en"):
            if name in controls:
                setattr(self, name, bool(controls[name]))

        # Start or stop the bias
        if "bias_en" in controls:
            enable = bool(controls["bias_en"])
            if enable and not self.bias_en:
                self._schedule(self.time + self.parameters.bias_settle_s, "bias")
            if not enable:
                self.bias_ready = False
                self.queue = [event for event in self.queue if event[2] != "bias"]
            self.bias_en = enable
        self.plan = None

    def shift_tuning(self, hz):
        """Move every band by hz from the parameters' curves, from now on."""
        hz = float(hz)
        if not math.isfinite(hz):
            raise ValueError(f"tuning shift is not finite: {hz!r}")
        self.tuning_shift_hz = hz
        self.plan = None

    def preset(self, vctrl):
        """Hold both filter capacitors at vctrl, as a settled filter."""
        vctrl = float(vctrl)
        if not math.isfinite(vctrl):
            raise ValueError(f"vctrl is not finite: {vctrl!r}")
        self.vctrl_value = self.c1_voltage = vctrl
        self.piece = self._piece_of(vctrl, 0.0)
        self.plan = None

    def reference_edge(self):
        """Rising reference edge at the present time."""
        self._set_up()
        self._schedule(self.time + self.parameters.up_sample_delay_s, "up_sample")
        self.plan = None

    # Time

    def next_event(self):
        """Time of the next internal event, or math.inf when none is due."""
        return self._next()[0]

    def advance(self, t):
        """Integrate to t and apply every event due by then.

        Returns the divider output edges made, as (time, "div_clk", level).
        """
        t = float(t)
        if not t >= self.time - TOLERANCE_S:
            raise ValueError(f"cannot advance back from {self.time:.15g} s to {t:.15g} s")
        edges = []

        # Apply every event due
        while True:
            when, kind, state = self._next()
            if when > t + TOLERANCE_S:
                break
            self._restore(state)
            self.plan = None
            edges += self._apply(kind)

        # Integrate the rest of the way
        if t > self.time:
            state, crossed = self._evolve(self._save(), t)
            self._restore(state)
            self.plan = None
        return edges

    # Events

    def _schedule(self, when, kind, value=None):
        self.queue.append([when, ORDER[kind], kind, value])

    def _next(self):
        # Plan the next event once, from the saved state
        if self.plan is None:
            self.plan = self._find_next()
        return self.plan

    def _find_next(self):
        state = self._save()
        queued = min((event[0] for event in self.queue), default=math.inf)
        while True:
            if not self.running and queued == math.inf:
                return math.inf, None, None
            limit = min(queued, state[0] + HORIZON_S)
            state, crossed = self._evolve(state, limit)
            if crossed is not None:
                return state[0], ("crossing", crossed), state
            if limit == queued:
                return queued, ("queue", None), state

    def _apply(self, kind):
        kind, target = kind
        p = self.parameters
        edges = []

        # Oscillator edges that the divider and the post-divider clock count
        if kind == "crossing":
            if target in (FALL_PHASE, RISE_PHASE):
                edge = self.time + p.divider_delay_s
                rising = target == RISE_PHASE
                self._schedule(edge, "div_edge", 1 if rising else 0)
                if rising:
                    self._schedule(edge + p.detector_skew_s, "dn_set")
                    self._schedule(edge + p.dn_sample_delay_s, "dn_sample")
            if self._syncing() and target % TICK_CYCLES == 0:
                self._tick()
            if target == RISE_PHASE:
                self.phase = 0.0
            return edges

        # Queued events due now, in their order
        due = sorted(event for event in self.queue if event[0] <= self.time + TOLERANCE_S)
        self.queue = [event for event in self.queue if event[0] > self.time + TOLERANCE_S]
        for _, _, name, value in due:
            if name == "bias":
                self.bias_ready = True
            elif name == "div_edge":
                self.div_clk = value
                edges.append((self.time, "div_clk", value))
            elif name == "dn_set":
                self._set_dn()
            elif name == "reset":
                self.up = self.dn = False
                self.reset_pending = False
                self._inject()
            elif name == "up_sample":
                self.up_wide = int(self.up)
            elif name == "dn_sample":
                self.dn_wide = int(self.dn)
        return edges

    def _set_up(self):
        if not self.up:
            self.up = True
            self._check_reset()

    def _set_dn(self):
        if not self.dn:
            self.dn = True
            self._check_reset()

    def _check_reset(self):
        # Clear both flip-flops one reset pulse after the second one sets
        if self.up and self.dn and not self.reset_pending:
            self.reset_pending = True
            self._schedule(self.time + self.parameters.reset_pulse_s, "reset")

    def _inject(self):
        # Put the switches' charge on the ripple capacitor, which alone can take it at once
        if self.pump_en and self.running and self.parameters.reset_charge_c:
            self.vctrl_value += self.parameters.reset_charge_c / self.parameters.filter_c2_f
            self.piece = self._piece_of(self.vctrl_value, 0.0)

    def _syncing(self):
        return (self.out_en != self.out_first or self.out_first != self.out_second
                or self.sel_req != self.sel_first or self.sel_first != self.sel_second
                or self.sel_second != self.sel_seen)

    def _tick(self):
        # Shift both synchronisers, then load both select bits once the toggle is through
        self.out_second, self.out_first = self.out_first, self.out_en
        self.sel_second, self.sel_first = self.sel_first, self.sel_req
        if self.sel_second != self.sel_seen:
            self.loaded_select = self.select
            self.sel_seen = self.sel_second

    # Continuous state

    def _save(self):
        return (self.time, self.vctrl_value, self.c1_voltage, self.phase, self.piece)

    def _restore(self, state):
        self.time, self.vctrl_value, self.c1_voltage, self.phase, self.piece = state

    def _target(self, phase):
        # Next phase at which something happens
        target = FALL_PHASE if phase < FALL_PHASE else RISE_PHASE
        if self._syncing():
            target = min(target, (math.floor(phase / TICK_CYCLES) + 1) * TICK_CYCLES)
        return target

    def _evolve(self, state, limit):
        """Integrate from state to limit, stopping early at the next phase target."""
        p = self.parameters
        time, v, v1, phase, piece = state
        conductance = 1.0 / p.precharge_ohm if self.precharge and self.bias_en else 0.0
        resistance = p.zero_resistance(self.precharge)
        running = self.running
        while time < limit:
            low, high = self._bounds(piece)
            current, slope = self._pump(piece)
            segment = Segment(v, v1, current, slope, conductance, p.vmid_v, resistance,
                              p.filter_c1_f, p.filter_c2_f)
            span = limit - time

            # Leave the piece
            exit = segment.leaves(low, high, span)
            if exit is not None:
                span = exit[0]

            # Reach the phase target
            crossed = None
            if running:
                intercept, gain = self._tuning(piece)
                target = self._target(phase)

                def remaining(t):
                    return phase + intercept * t + gain * segment.area(t) - target

                def rate(t):
                    return intercept + gain * segment.voltage(t)

                if remaining(span) >= 0:
                    span = _solve(remaining, rate, 0.0, span)
                    crossed = target

            # Move to the end of the stretch
            v_end, v1_end, area = segment.at(span)
            if running:
                phase = target if crossed is not None else min(phase + intercept * span + gain * area, target)
            v, v1 = v_end, v1_end
            time = time + span if crossed is not None or exit is not None else limit
            if crossed is not None:
                piece = self._piece_of(v, segment.slope(span))
                return (time, v, v1, phase, piece), crossed
            if exit is not None:
                v = exit[1]
                piece = self._piece_of(v, segment.slope(span))
        return (time, v, v1, phase, piece), None

    def _piece_of(self, v, slope):
        # Piece that holds v, the one ahead when v sits on a breakpoint
        index = int(np.searchsorted(self.grid, v, side="right"))
        if index > 0 and self.grid[index - 1] == v and slope < 0:
            index -= 1
        return index

    def _bounds(self, piece):
        low = -math.inf if piece == 0 else float(self.grid[piece - 1])
        high = math.inf if piece == self.grid.size else float(self.grid[piece])
        return low, high

    def _pump(self, piece):
        # Pump current into vctrl as intercept and slope on this piece
        leak = self.pump_pieces["pump_leakage_a"][piece]
        current, slope = leak
        if self.pump_en and self.bias_ready and self.bias_en:
            if self.up:
                up = self.pump_pieces["pump_up_a"][piece]
                current, slope = current + up[0], slope + up[1]
            if self.dn:
                dn = self.pump_pieces["pump_dn_a"][piece]
                current, slope = current - dn[0], slope - dn[1]
        return current, slope

    def _tuning(self, piece):
        # Oscillator frequency as intercept and slope on this piece
        if self.band not in self.tuning_pieces:
            p = self.parameters
            self.tuning_pieces[self.band] = _pieces(self.grid, p.tuning_vctrl, p.tuning_curve(self.band))
        intercept, slope = self.tuning_pieces[self.band][piece]
        return intercept + self.tuning_shift_hz, slope


def _pieces(grid, points, values):
    # Intercept and slope of an interpolated curve on every piece of the grid, flat beyond its ends
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.interp(grid, points, values)
    pieces = [(float(at[0]), 0.0)]
    for index in range(1, grid.size):
        slope = (at[index] - at[index - 1]) / (grid[index] - grid[index - 1])
        pieces.append((float(at[index - 1] - slope * grid[index - 1]), float(slope)))
    pieces.append((float(at[-1]), 0.0))
    return pieces
