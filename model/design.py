"""Loop design values"""

import numpy as np

from model.parameters import CODES, DIVISION, Parameters

# Frequency plan, from the architecture's frequency plan table
REFERENCE_HZ = 125e6
SUPPLY_V = 1.2

# Bank ends at typical, from the README's tuning_low and tuning_high rows (schematic, bench blocks)
BANK_BOTTOM_HZ = 3.497e9
BANK_TOP_HZ = 4.597e9

# Varactor gain near 4.0 GHz at typical, 258 to 370 MHz/V with a 314 MHz/V mean over 0.35 to
# 0.85 V, from the architecture's frequency plan table. A straight fall from 370 at 0.35 V to 258
# at 0.85 V gives all three figures.
KVCO_LOW_V_HZ_PER_V = 370e6
KVCO_HIGH_V_HZ_PER_V = 258e6
TUNING_VCTRL = tuple(round(0.35 + 0.0625 * index, 4) for index in range(9))

# Pump, two 50 uA units measured at about 107 uA, from the architecture's frequency plan table
PUMP_A = 107e-6

# Compliance, flat over the replica amplifier's input range of 0.3 to 0.9 V (charge pump netlist),
# falling to zero at the rail that each side cannot pass
PUMP_VCTRL = (0.0, 0.3, 0.9, SUPPLY_V)
PUMP_UP_A = (PUMP_A, PUMP_A, PUMP_A, 0.0)
PUMP_DN_A = (0.0, PUMP_A, PUMP_A, PUMP_A)
PUMP_LEAKAGE_A = (0.0, 0.0, 0.0, 0.0)

# Detector reset pulse at typical, from the README (schematic, bench blocks)
RESET_PULSE_S = 554e-12

# Window samplers clocked about 1 ns after ref and div, from the architecture's pfd row
SAMPLE_DELAY_S = 1.0e-9

# The plan gives no divider delay. A constant delay only moves the divider's phase, and the fit
# measures it at each corner.
DIVIDER_DELAY_S = 0.0

# Filter, from the architecture's frequency plan table and the loop filter netlist
FILTER_R_OHM = 12e3
FILTER_C1_F = 26.4e-12
FILTER_C2_F = 1.6e-12

# Mid-rail precharge to 0.6 V, from the architecture's frequency plan table
VMID_V = 0.6

# The precharge switch settles 28 pF in about 0.7 us at slow (loop filter netlist), taken as five
# time constants
PRECHARGE_OHM = 0.7e-6 / (5 * 28e-12)

# Bias settles within 1 us of en, from the architecture's bias_gen row
BIAS_SETTLE_S = 1.0e-6


def tuning_table():
    """Every code's curve from the bank ends and the varactor gain, with 1/f^2 linear in code."""
    vctrl = np.array(TUNING_VCTRL)

    # Integrate the varactor's gain as a change of 1/f^2 near 4.0 GHz
    gain = KVCO_LOW_V_HZ_PER_V + (KVCO_HIGH_V_HZ_PER_V - KVCO_LOW_V_HZ_PER_V) * (
        (vctrl - vctrl[0]) / (vctrl[-1] - vctrl[0]))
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
    bias_settle_s=BIAS_SETTLE_S,
)
