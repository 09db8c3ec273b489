"""Block bench tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from shalor import blocks, oscillator


def sweep_with(f_mid, kvco=300e6):
    # Straight tuning curves through each band's mid frequency
    vctrl = np.array(oscillator.VCTRL_POINTS)
    frequency = f_mid[:, None] + kvco * (vctrl[None, :] - oscillator.VCTRL_MID)
    return SimpleNamespace(frequency=frequency)


def test_locked_vctrl_on_known_bands():
    print("finding the locked band and vctrl on straight curves")
    f_mid = 4.5e9 - np.arange(oscillator.CODES) * 15e6
    code, vctrl = blocks.locked_vctrl(sweep_with(f_mid))
    assert code == 33
    assert f_mid[code] == pytest.approx(4.005e9)
    assert vctrl == pytest.approx(0.6 - 5e6 / 300e6, abs=1e-6)


def test_locked_vctrl_fails_when_no_band_reaches():
    f_mid = 3.9e9 - np.arange(oscillator.CODES) * 15e6
    with pytest.raises(ValueError):
        blocks.locked_vctrl(sweep_with(f_mid))


def test_locked_vctrl_fails_on_a_falling_curve():
    f_mid = 4.5e9 - np.arange(oscillator.CODES) * 15e6
    with pytest.raises(ValueError):
        blocks.locked_vctrl(sweep_with(f_mid, kvco=-300e6))
