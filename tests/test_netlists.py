"""Netlist build check tests"""

import pytest

from shalor import netlists

BLOCK = """* Inverter pair
.subckt pair a y vdd vss
+ wn=1u
Xfirst a mid vdd vss half
Xsecond mid y vdd vss half
.ends pair
"""


def write(tmp_path, text):
    path = tmp_path / "pair.sp"
    path.write_text(text)
    return path


def test_ports_are_read_across_continuation_lines():
    assert netlists.subcircuits(BLOCK) == {"pair": "a y vdd vss"}


def test_a_good_block_passes(tmp_path):
    netlists.check_file(write(tmp_path, BLOCK), "pair", "a y vdd vss", {"pair", "half"})


def test_swapped_ports_fail(tmp_path):
    with pytest.raises(netlists.NetlistError):
        netlists.check_file(write(tmp_path, BLOCK), "pair", "y a vdd vss", {"pair", "half"})


def test_missing_title_fails(tmp_path):
    with pytest.raises(netlists.NetlistError):
        netlists.check_file(write(tmp_path, "\n" + BLOCK), "pair", "a y vdd vss", {"pair"})


def test_m_on_an_own_subcircuit_fails(tmp_path):
    text = BLOCK.replace("Xsecond mid y vdd vss half", "Xsecond mid y vdd vss half m=2")
    with pytest.raises(netlists.NetlistError):
        netlists.check_file(write(tmp_path, text), "pair", "a y vdd vss", {"pair", "half"})
