"""Detector and pump figures"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import measure

VCTRL_START = 0.3
VCTRL_STOP = 0.9
VCTRL_STEP = 0.025
VCTRL_LOCKED = 0.6
MISMATCH_RANGE = (0.4, 0.8)

# Detector clocks, equal phase
CLOCK_PERIOD_S = 8e-9
CLOCK_FIRST_S = 2e-9
CLOCK_PULSES = 5
CLOCK_MEASURED = 3
EDGE_S = 30e-12
MAX_STEP_S = 5e-12

# Wire loads, as the analog top places them
SWITCH_LOAD = "5f"
FLAG_LOAD = "10f"

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BIAS_OUTPUTS = ("vco", "div", "cp")
PUMP_STATES = ("up", "dn", "both", "leak")
SWEEP_COLUMNS = ("sweep_vctrl", "current_up", "current_dn", "current_both", "current_leak",
                 "bias_vco", "bias_div", "bias_cp", "vmid")
PULSE_COLUMNS = ("ref", "div", "upb", "dn")

# Pumps fed from a bias generator of their own, and the diode that sinks an unused output
PUMP_BIASED = ("pfd", "dn", "both", "leak")
DIODE = "sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u"


def stop_time():
    """End of the detector transient."""
    return CLOCK_FIRST_S + CLOCK_PULSES * CLOCK_PERIOD_S


def write_deck(deck_path, header_path, netlist_path, sweep_path, pulse_path, pdk_root=None):
    """Write one deck with a DC sweep of the pump states against vctrl and a detector transient."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

    # Include the kit's cells after the netlist, so the netlist's own definitions come first
    lines = ["* Detector and pump figures", ""]
    lines += [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {pdk_root / STDCELL_SPICE}", ""]

    # Supply and bias, its three outputs sensed
    lines += ["Vdd vdd 0 {vdd}", "Venable enable 0 {vdd}", "Vdisable disable 0 0"]
    lines += ["Xbias enable bias_vco bias_div bias_cp vmid vdd 0 bias_gen"]
    lines += [f"Vsense_{name} bias_{name} ibias_{name} 0" for name in BIAS_OUTPUTS]
    lines += [f"Xdiode_{name} ibias_{name} ibias_{name} 0 0 {DIODE}" for name in ("vco", "div")]

    # One more bias generator for each other pump, because only the pump output follows the
    # zero resistor, and its oscillator and divider outputs sunk in diodes
    for name in PUMP_BIASED:
        lines += [f"Xbias_{name} enable ibias_vco_{name} ibias_div_{name} ibias_{name} vmid_{name} vdd 0 bias_gen"]
        lines += [f"Xdiode_{kind}_{name} ibias_{kind}_{name} ibias_{kind}_{name} 0 0 {DIODE}" for kind in ("vco", "div")]
    lines += [""]

    # Detector on equal-phase clocks, loaded by a pump held at the locked vctrl
    edge = f"{EDGE_S:.6g}"
    lines += [f"Vclock clock 0 pulse(0 {{vdd}} {CLOCK_FIRST_S:.6g} {edge} {edge} "
              f"{CLOCK_PERIOD_S / 2 - EDGE_S:.6g} {CLOCK_PERIOD_S:.6g})"]
    lines += ["Xref_buffer ref clock vdd 0 sg13g2_buf_4", "Xdiv_buffer div clock vdd 0 sg13g2_buf_4"]
    lines += ["Xpfd ref div up upb dn dnb up_wide dn_wide vdd 0 pfd"]
    lines += [f"Xwire_{name} {name} 0 cparasitic c={SWITCH_LOAD}" for name in ("up", "upb", "dn", "dnb")]
    lines += [f"Xwire_{name} {name} 0 cparasitic c={FLAG_LOAD}" for name in ("up_wide", "dn_wide")]
    lines += ["Xpfd_pump up upb dn dnb enable pfd_out ibias_pfd vdd 0 charge_pump"]
    lines += [f"Vpfd_out pfd_out 0 {VCTRL_LOCKED}", ""]

    # Steering levels through kit buffers
    lines += ["Xon_buffer on vdd vdd 0 sg13g2_buf_4", "Xoff_buffer off vdd vdd 0 sg13g2_inv_4"]

    # Pumps in each state on one swept vctrl: up alone, down alone, both on, and tri-stated with both asked on
    lines += [f"Vsweep sweep_vctrl 0 {VCTRL_LOCKED}"]
    lines += ["Xpump_up on off off on enable out_up ibias_cp vdd 0 charge_pump"]
    lines += ["Xpump_dn off on on off enable out_dn ibias_dn vdd 0 charge_pump"]
    lines += ["Xpump_both on off on off enable out_both ibias_both vdd 0 charge_pump"]
    lines += ["Xpump_leak on off on off disable out_leak ibias_leak vdd 0 charge_pump"]
    lines += [f"Vout_{state} out_{state} sweep_vctrl 0" for state in PUMP_STATES]
    lines += [""]

    lines += [".options method=trap", ".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Sweep at DC, where the dummy node's settling does not enter
    lines += [f"dc Vsweep {VCTRL_START:.6g} {VCTRL_STOP:.6g} {VCTRL_STEP:.6g}"]
    lines += ["let sweep_vctrl = v(sweep_vctrl)"]
    lines += [f"let current_{state} = i(vout_{state})" for state in PUMP_STATES]
    lines += [f"let bias_{name} = i(vsense_{name})" for name in BIAS_OUTPUTS]
    lines += ["let vmid = v(vmid)"]
    lines += [f"wrdata {Path(sweep_path).resolve()} {' '.join(SWEEP_COLUMNS)}"]

    # Detector pulses
    lines += [f"tran {MAX_STEP_S:.6g} {stop_time():.6g} 0 {MAX_STEP_S:.6g}"]
    lines += [f"let {name} = v({name})" for name in PULSE_COLUMNS]
    lines += [f"wrdata {Path(pulse_path).resolve()} {' '.join(PULSE_COLUMNS)}"]
    lines += ["quit", ".endc", ".end", ""]
    Path(deck_path).write_text("\n".join(lines))


@dataclass
class PumpResults:
    """Measured detector and pump figures at one corner.

    Currents are in A and times in s. current_up and current_dn are both positive, and current_net
    and leakage are positive into vctrl.
    """

    vctrl: np.ndarray
    current_up: np.ndarray
    current_dn: np.ndarray
    current_net: np.ndarray
    mismatch_pct: np.ndarray
    leakage: np.ndarray
    reset_pulse_up: float
    reset_pulse_dn: float
    bias_currents: dict
    vmid: float

    @property
    def reset_pulse(self):
        """Mean time for which the up and down switches to out are closed on equal-phase edges."""
        return (self.reset_pulse_up + self.reset_pulse_dn) / 2

    def mismatch_at(self, vctrl):
        """Signed systematic mismatch in percent at vctrl, interpolated between sweep points."""
        try:
            vctrl = float(vctrl)
        except (TypeError, ValueError) as error:
            raise measure.MeasurementError(f"vctrl is not a number: {vctrl!r}") from error
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise measure.MeasurementError(
                f"vctrl {vctrl:g} V is outside the sweep {self.vctrl[0]:g} to {self.vctrl[-1]:g} V"
            )
        return float(np.interp(vctrl, self.vctrl, self.mismatch_pct))

    def worst_mismatch_pct(self, low=MISMATCH_RANGE[0], high=MISMATCH_RANGE[1]):
        """Largest absolute systematic mismatch over the sweep points from low to high."""
        inside = (self.vctrl >= low - 1e-9) & (self.vctrl <= high + 1e-9)
        if not inside.any():
            raise measure.MeasurementError(f"no sweep point lies in {low:g} to {high:g} V")
        return float(np.abs(self.mismatch_pct[inside]).max())

    def worst_leakage(self):
        """Largest absolute tri-state leakage over the sweep, in A."""
        return float(np.abs(self.leakage).max())


def _switch_pulses(time, wave, state, level, start):
    # Take the last measured pulses of one switch
    pulses = [width for begin, width, kind in measure.pulse_widths(time, wave, level, start=start)
              if kind == state]
    if len(pulses) < CLOCK_MEASURED:
        raise measure.MeasurementError(
            f"{len(pulses)} {state} detector pulses found, at least {CLOCK_MEASURED} needed"
        )
    return float(np.mean(pulses[-CLOCK_MEASURED:]))


def _columns(path, names):
    # Read a wrdata file and check its columns
    data = measure.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasurementError(f"{path} lacks the columns {missing}")
    return data


def read_results(sweep_path, pulse_path, vdd):
    """Read the deck's sweep and detector waveform and return PumpResults."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"vdd is not a number: {vdd!r}") from error
    sweep = _columns(sweep_path, SWEEP_COLUMNS)
    pulse = _columns(pulse_path, ("time",) + PULSE_COLUMNS)

    # Check the sweep covers the range
    vctrl = sweep["sweep_vctrl"]
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError(f"{sweep_path} vctrl does not rise")
    if vctrl[0] > VCTRL_START + 1e-6 or vctrl[-1] < VCTRL_STOP - 1e-6:
        raise measure.MeasurementError(
            f"{sweep_path} covers {vctrl[0]:g} to {vctrl[-1]:g} V, not {VCTRL_START:g} to {VCTRL_STOP:g} V"
        )

    # Reset pulse from the equal-phase detector pulses
    start = CLOCK_FIRST_S + (CLOCK_PULSES - CLOCK_MEASURED) * CLOCK_PERIOD_S - CLOCK_PERIOD_S / 4
    reset_up = _switch_pulses(pulse["time"], pulse["upb"], "low", vdd / 2, start)
    reset_dn = _switch_pulses(pulse["time"], pulse["dn"], "high", vdd / 2, start)

    # Pump currents, positive out of the pump into vctrl for up and into the pump for down
    current_up = sweep["current_up"]
    current_dn = -sweep["current_dn"]
    if np.any(current_up <= 0) or np.any(current_dn <= 0):
        raise measure.MeasurementError("the pump does not source on up and sink on down at every vctrl point")

    # Take the difference with both switches on, as in lock, where the dummy node carries no current
    current_net = sweep["current_both"]
    mismatch = 100 * current_net / ((current_up + current_dn) / 2)

    # Bias outputs and vmid at the locked vctrl
    locked = int(np.argmin(np.abs(vctrl - VCTRL_LOCKED)))
    bias = {name: float(sweep[f"bias_{name}"][locked]) for name in BIAS_OUTPUTS}
    return PumpResults(vctrl, current_up, current_dn, current_net, mismatch, sweep["current_leak"],
                       reset_up, reset_dn, bias, float(sweep["vmid"][locked]))
