"""Loop design values"""

import numpy as np

from model.parameters import CODES, DIVISION, Parameters

# Frequency plan, from the architecture's frequency plan table
REFERENCE_HZ = 125e6
SUPPLY_V = 1.2

# Bank ends at typical, from the README's tuning_low and tuning_high rows (extracted core, bench
# blocks)
BANK_BOTTOM_HZ = 3.469e9
BANK_TOP_HZ = 4.524e9

# Varactor gain of the band nearest 4.0 GHz at typical, at each tuning point, from the blocks
# bench's fit in the whole run of commit c512cac (extracted core)
TUNING_VCTRL = tuple(round(0.35 + 0.0625 * index, 4) for index in range(9))
KVCO_HZ_PER_V = (240e6, 240e6, 342e6, 401e6, 440e6, 458e6, 465e6, 454e6, 429e6)

# Pump at typical, from the same fit
PUMP_A = 107.7e-6

# Compliance, flat over the replica amplifier's input range of 0.3 to 0.9 V (charge pump netlist),
# falling to zero at the rail that each side cannot pass
PUMP_VCTRL = (0.0, 0.3, 0.9, SUPPLY_V)
PUMP_UP_A = (PUMP_A, PUMP_A, PUMP_A, 0.0)
PUMP_DN_A = (0.0, PUMP_A, PUMP_A, PUMP_A)
PUMP_LEAKAGE_A = (0.0, 0.0, 0.0, 0.0)

# Detector reset pulse at typical, from the same fit
RESET_PULSE_S = 564e-12

# Window samplers clocked about 1 ns after ref and div, from the architecture's pfd row
SAMPLE_DELAY_S = 1.0e-9

# The plan gives no divider delay. A constant delay only moves the divider's phase, and the fit
# measures it at each corner.
DIVIDER_DELAY_S = 0.0

# Filter at typical, from a hand run of the fit's filter deck on the loop filter netlist. C2 is the
# oscillator's varactor feed at band 23 (2.78 pF) and the pump's own output (0.245 pF, the loop
# bench's ramp deck in the same whole run), since the filter has no ripple capacitor of its own.
FILTER_R_OHM = 9.37e3
FILTER_C1_F = 52.86e-12
FILTER_C2_F = 3.03e-12

# Mid-rail precharge to 0.6 V, from the architecture's frequency plan table
VMID_V = 0.6

# Precharge path through the switch and the mid-rail divider, and the bypass across the zero
# resistor while the precharge is on, at typical from a hand run of the fit's filter deck on the
# bypassed filter. The path's resistance is fitted with the bypass in place, so it is higher than
# the 1.76 kohm fitted when C1 charged through the zero resistor.
PRECHARGE_OHM = 1.91e3
PRECHARGE_BYPASS_OHM = 297.0

# Bias settles within 1 us of en, from the architecture's bias_gen row
BIAS_SETTLE_S = 1.0e-6


def tuning_table():
    """Every code's curve from the bank ends and the varactor gain, with 1/f^2 linear in code."""
    vctrl = np.array(TUNING_VCTRL)

    # Integrate the varactor's gain as a change of 1/f^2 near 4.0 GHz
    gain = np.array(KVCO_HZ_PER_V)
    rise = np.concatenate([[0.0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(vctrl))])
    varactor = -2.0 / (DIVISION * REFERENCE_HZ) ** 3 * rise

    # Place code 0 at the top of the bank and code 63 at its bottom
    top = 1.0 / BANK_TOP_HZ ** 2 - varactor[-1]
    step = (1.0 / BANK_BOTTOM_HZ ** 2 - top) / (CODES - 1)
    codes = np.arange(CODES)
    inverse = top + step * codes[:, None] + varactor[None, :]
    return tuple(range(CODES)), tuple(tuple(row) for row in 1.0 / np.sqrt(inverse))


_CODES, _TABLE = tuning_table()

DESIGN = Parameters(
    reference_hz=REFERENCE_HZ,
    division=DIVISION,
    supply_v=SUPPLY_V,
    tuning_vctrl=TUNING_VCTRL,
    tuning_codes=_CODES,
    tuning_hz=_TABLE,
    bank_vctrl=VMID_V,
    bank_hz=tuple(np.interp(VMID_V, TUNING_VCTRL, row) for row in _TABLE),
    divider_delay_s=DIVIDER_DELAY_S,
    pump_vctrl=PUMP_VCTRL,
    pump_up_a=PUMP_UP_A,
    pump_dn_a=PUMP_DN_A,
    pump_leakage_a=PUMP_LEAKAGE_A,
    reset_pulse_s=RESET_PULSE_S,
    detector_skew_s=0.0,
    reset_charge_c=0.0,
    up_sample_delay_s=SAMPLE_DELAY_S,
    dn_sample_delay_s=SAMPLE_DELAY_S,
    filter_r_ohm=FILTER_R_OHM,
    filter_c1_f=FILTER_C1_F,
    filter_c2_f=FILTER_C2_F,
    vmid_v=VMID_V,
    precharge_ohm=PRECHARGE_OHM,
    precharge_bypass_ohm=PRECHARGE_BYPASS_OHM,
    bias_settle_s=BIAS_SETTLE_S,
)
