"""Loop parameters and design values"""

import dataclasses
import math

import numpy as np

CODES = 64
DIVISION = 32
TARGET_HZ = 4.0e9

SCALARS = (
    "reference_hz", "division", "supply_v", "divider_delay_s", "reset_pulse_s", "detector_skew_s",
    "reset_charge_c", "up_sample_delay_s", "bank_vctrl", "dn_sample_delay_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f",
    "vmid_v", "precharge_ohm", "precharge_bypass_ohm", "bias_settle_s",
)
POSITIVE = (
    "reference_hz", "division", "supply_v", "reset_pulse_s", "up_sample_delay_s",
    "dn_sample_delay_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "precharge_ohm",
    "precharge_bypass_ohm", "bias_settle_s",
)


def parallel(first, second):
    """Two resistances in parallel."""
    return first * second / (first + second)


class ParameterError(ValueError):
    """A loop parameter that is missing, not a number or out of its range."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Every figure that the loop model needs, in SI units.

    tuning_hz holds one curve for each code in tuning_codes, at the points in tuning_vctrl, and
    bank_hz every code's frequency at bank_vctrl. A code that is not in tuning_codes takes its
    curve from bank_hz and the nearest listed code (see Parameters.tuning_curve).
    Pump currents are positive, up into vctrl and down out of it. Leakage is positive into vctrl.
    detector_skew_s is the delay of the down path less that of the up path, from the detector's
    pins to the pump's switches. reset_charge_c is the charge that the switches inject into vctrl
    in each detector cycle, positive into vctrl.
    """

    reference_hz: float
    division: int
    supply_v: float
    tuning_vctrl: tuple
    tuning_codes: tuple
    tuning_hz: tuple
    bank_vctrl: float
    bank_hz: tuple
    divider_delay_s: float
    pump_vctrl: tuple
    pump_up_a: tuple
    pump_dn_a: tuple
    pump_leakage_a: tuple
    reset_pulse_s: float
    detector_skew_s: float
    reset_charge_c: float
    up_sample_delay_s: float
    dn_sample_delay_s: float
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    vmid_v: float
    precharge_ohm: float
    precharge_bypass_ohm: float
    bias_settle_s: float

    def __post_init__(self):
        # Check the scalars
        for name in SCALARS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ParameterError(f"{name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ParameterError(f"{name} is not finite: {value!r}")
            if name in POSITIVE and value <= 0:
                raise ParameterError(f"{name} must be positive, got {value!r}")
            object.__setattr__(self, name, int(value) if name == "division" else float(value))
        if self.division != DIVISION:
            raise ParameterError(f"division must be {DIVISION}, got {self.division}")
        if self.divider_delay_s < 0 or self.divider_delay_s + self.detector_skew_s < 0:
            raise ParameterError("the divider delay, and that delay with the detector skew, must not be negative")

        # Check the pump curves
        pump_vctrl = _rising(self.pump_vctrl, "pump_vctrl")
        object.__setattr__(self, "pump_vctrl", tuple(pump_vctrl))
        for name in ("pump_up_a", "pump_dn_a", "pump_leakage_a"):
            values = _curve(getattr(self, name), name, pump_vctrl.size)
            if name != "pump_leakage_a" and np.any(values < 0):
                raise ParameterError(f"{name} must not be negative")
            object.__setattr__(self, name, tuple(values))

        # Check the tuning table
        tuning_vctrl = _rising(self.tuning_vctrl, "tuning_vctrl")
        object.__setattr__(self, "tuning_vctrl", tuple(tuning_vctrl))
        try:
            codes = [int(code) for code in self.tuning_codes]
        except (TypeError, ValueError) as error:
            raise ParameterError(f"tuning_codes are not integers: {error}") from None
        if not codes or sorted(set(codes)) != codes or codes[0] < 0 or codes[-1] >= CODES:
            raise ParameterError(f"tuning_codes must rise within 0 to {CODES - 1}, got {self.tuning_codes!r}")
        try:
            rows = [_curve(row, f"tuning_hz of code {code}", tuning_vctrl.size)
                    for code, row in zip(codes, self.tuning_hz, strict=True)]
        except ValueError as error:
            raise ParameterError(f"tuning_hz does not match tuning_codes: {error}") from None
        table = np.array(rows)
        if np.any(table <= 0):
            raise ParameterError("tuning_hz must be positive")
        if np.any(np.diff(table, axis=1) <= 0):
            raise ParameterError("every tuning curve must rise with vctrl")
        if len(codes) > 1 and np.any(np.diff(table, axis=0) >= 0):
            raise ParameterError("the frequency must fall as the code rises")
        object.__setattr__(self, "tuning_codes", tuple(codes))
        object.__setattr__(self, "tuning_hz", tuple(tuple(row) for row in table))

        # Check the bank at vmid
        bank = _curve(self.bank_hz, "bank_hz", CODES)
        if np.any(bank <= 0) or np.any(np.diff(bank) >= 0):
            raise ParameterError("bank_hz must be positive and fall as the code rises")
        object.__setattr__(self, "bank_hz", tuple(bank))

    @property
    def reference_period_s(self):
        return 1.0 / self.reference_hz

    @property
    def target_hz(self):
        return self.division * self.reference_hz

    def tuning_curve(self, code):
        """Frequency at each tuning_vctrl point for one code.

        A listed code gives its own curve. Any other adds the varactor's share of 1/f^2 from the
        nearest listed code to its own 1/f^2 at bank_vctrl, since 1/f^2 is proportional to the tank's
        capacitance and the varactor adds the same capacitance in every band.
        """
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ParameterError(f"band code must be an integer from 0 to {CODES - 1}, got {code!r}")
        table = np.array(self.tuning_hz)
        if code in self.tuning_codes:
            return table[self.tuning_codes.index(code)]

        # Add the nearest listed code's varactor share
        nearest = min(self.tuning_codes, key=lambda listed: (abs(listed - code), listed))
        inverse = 1.0 / table[self.tuning_codes.index(nearest)] ** 2
        varactor = inverse - np.interp(self.bank_vctrl, self.tuning_vctrl, inverse)
        return 1.0 / np.sqrt(1.0 / self.bank_hz[code] ** 2 + varactor)

    def frequency(self, code, vctrl):
        """Oscillator frequency in Hz, held at the end values beyond the measured vctrl range."""
        return float(np.interp(vctrl, self.tuning_vctrl, self.tuning_curve(code)))

    def search_band(self, vctrl=None):
        """Highest code still at or above the target at vmid, as the band search keeps it."""
        vctrl = self.vmid_v if vctrl is None else vctrl
        fast = [code for code in range(CODES) if self.frequency(code, vctrl) >= self.target_hz]
        if not fast:
            raise ParameterError(f"no band reaches {self.target_hz / 1e9:g} GHz at {vctrl:g} V")
        return max(fast)

    def vctrl_for(self, code, hz):
        """vctrl at which a code's curve meets hz."""
        curve = self.tuning_curve(code)
        if not curve[0] <= hz <= curve[-1]:
            raise ParameterError(f"code {code} spans {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz, "
                                 f"not {hz / 1e9:.4f} GHz")
        return float(np.interp(hz, curve, self.tuning_vctrl))

    def kvco(self, code, vctrl):
        """Slope of a code's curve at vctrl, in Hz/V."""
        grid = np.array(self.tuning_vctrl)
        index = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, grid.size - 2))
        curve = self.tuning_curve(code)
        return float((curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index]))

    def pump_current(self, vctrl):
        """Mean of the up and down currents at vctrl, in A."""
        up = np.interp(vctrl, self.pump_vctrl, self.pump_up_a)
        dn = np.interp(vctrl, self.pump_vctrl, self.pump_dn_a)
        return float((up + dn) / 2)

    def zero_resistance(self, precharge):
        """Resistance in series with C1, with the bypass closed across it during the precharge."""
        if precharge:
            return parallel(self.filter_r_ohm, self.precharge_bypass_ohm)
        return self.filter_r_ohm

    def without_offsets(self):
        """The same loop with no pump mismatch, leakage, detector skew or injected charge."""
        up = np.array(self.pump_up_a)
        dn = np.array(self.pump_dn_a)
        mean = tuple((up + dn) / 2)
        return dataclasses.replace(self, pump_up_a=mean, pump_dn_a=mean,
                                   pump_leakage_a=tuple(np.zeros(up.size)), detector_skew_s=0.0,
                                   reset_charge_c=0.0)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def figures(self):
        """The parameters as name and number pairs, in SI units."""
        rows = [(name, float(getattr(self, name))) for name in SCALARS]
        for index, vctrl in enumerate(self.pump_vctrl):
            rows.append((f"pump_up_a_at_{vctrl:.4f}", self.pump_up_a[index]))
            rows.append((f"pump_dn_a_at_{vctrl:.4f}", self.pump_dn_a[index]))
            rows.append((f"pump_leakage_a_at_{vctrl:.4f}", self.pump_leakage_a[index]))
        for code, hz in enumerate(self.bank_hz):
            rows.append((f"bank_hz_code{code:02d}", hz))
        for code, row in zip(self.tuning_codes, self.tuning_hz):
            for vctrl, hz in zip(self.tuning_vctrl, row):
                rows.append((f"tuning_hz_code{code:02d}_at_{vctrl:.4f}", hz))
        return rows


def _rising(values, name):
    # Check a strictly rising vector
    array = _curve(values, name, None)
    if array.size < 2 or np.any(np.diff(array) <= 0):
        raise ParameterError(f"{name} must hold at least two rising values")
    return array


def _curve(values, name, size):
    # Check a finite vector of the given size
    if isinstance(values, (str, bytes)):
        raise ParameterError(f"{name} is text, not numbers: {values!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ParameterError(f"{name} must be one-dimensional")
    if size is not None and array.size != size:
        raise ParameterError(f"{name} has {array.size} values, {size} needed")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array
