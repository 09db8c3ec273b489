"""Parallel finger merge tests"""

import pytest

from shalor import fingers

# Two tail fingers facing opposite ways, one clamp, two varactor fingers and a capacitor
EXTRACTED = """* cell, extracted by Magic
.subckt cell p n tail ibias vss
X0 tail ibias vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X1 vss ibias tail vss sg13_lv_nmos ad=0.7p pd=4u as=0.38p ps=2.38u
+ w=2u l=0.5u pre_layout=0
X2 p ibias vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X3 tune p tune vss sg13_lv_nmos ad=0.68p pd=4.68u as=1.2p ps=6u w=2u l=0.26u pre_layout=0 rfmode=1
X4 tune p tune vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.26u pre_layout=0 rfmode=1
X5 p n cap_cmim l=18u w=18u
Cw0 p n 1.5e-15
.ends cell
"""


def lines_of(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def fields_of(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def test_parallel_fingers_sum_width_and_areas_facing_one_way():
    merged, count = fingers.merge(EXTRACTED)
    assert count == 3
    tail = fields_of(lines_of(merged)[0])

    # The second finger faces the other way, so its source area counts as drain
    assert pytest.approx(fingers.value(tail["w"])) == 4e-6
    assert tail["ng"] == "2"
    assert pytest.approx(fingers.value(tail["ad"])) == 0.38e-12 + 0.38e-12
    assert pytest.approx(fingers.value(tail["as"])) == 0.5e-12 + 0.7e-12
    assert pytest.approx(fingers.value(tail["pd"])) == 2.38e-6 + 2.38e-6
    assert pytest.approx(fingers.value(tail["ps"])) == 3e-6 + 4e-6
    assert tail["l"] == "0.5u"


def test_a_device_on_other_nodes_stays_apart():
    merged, _ = fingers.merge(EXTRACTED)
    clamp = lines_of(merged)[1]
    assert clamp.split()[:5] == ["X2", "p", "ibias", "vss", "vss"]
    assert fields_of(clamp)["ng"] == "1"


def test_rf_fingers_keep_one_instance_each_through_m():
    merged, _ = fingers.merge(EXTRACTED)
    varactor = fields_of(lines_of(merged)[2])
    assert varactor["m"] == "2" and varactor["ng"] == "1" and varactor["rfmode"] == "1"
    assert pytest.approx(fingers.value(varactor["w"])) == 2e-6
    assert pytest.approx(fingers.value(varactor["as"])) == 0.6e-12


# Varactor fingers whose shared diffusion the extraction gives to the drain alone
ZERO_SOURCE = """.subckt cell p tune vss
X0 tune p tune vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.26u rfmode=1
X1 tune p tune vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.26u rfmode=1
X2 p tune vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.5u
.ends cell
"""


def test_a_zero_junction_takes_half_the_group_total():
    drawn = ZERO_SOURCE.replace("ad=0 pd=0 as=0 ps=0 w=1u", "ad=0 pd=0 as=0.3p ps=2u w=1u")
    merged, _ = fingers.merge(drawn)
    varactor = fields_of(lines_of(merged)[0])
    assert varactor["m"] == "2"
    assert pytest.approx(fingers.value(varactor["ad"])) == 0.68e-12 / 2
    assert pytest.approx(fingers.value(varactor["as"])) == 0.68e-12 / 2
    assert pytest.approx(fingers.value(varactor["pd"])) == 4.68e-6 / 2
    assert pytest.approx(fingers.value(varactor["ps"])) == 4.68e-6 / 2

    # Split the same way when the source alone was drawn
    other = fields_of(lines_of(merged)[1])
    assert pytest.approx(fingers.value(other["ad"])) == 0.15e-12
    assert pytest.approx(fingers.value(other["as"])) == 0.15e-12
    assert pytest.approx(fingers.value(other["ps"])) == 1e-6


def test_a_group_with_no_junction_at_all_fails():
    with pytest.raises(fingers.FingerError, match="no junction"):
        fingers.merge(ZERO_SOURCE)


def test_other_lines_pass_unchanged():
    merged, _ = fingers.merge(EXTRACTED)
    assert "X5 p n cap_cmim l=18u w=18u" in merged
    assert "Cw0 p n 1.5e-15" in merged
    assert merged.rstrip().endswith(".ends cell")


def test_total_width_is_kept():
    merged, _ = fingers.merge(EXTRACTED)
    before = sum(fingers.value(fields_of(line)["w"]) * int(fields_of(line).get("m", "1"))
                 for line in fingers.joined_lines(EXTRACTED) if fingers.parse_device(line))
    after = sum(fingers.value(fields_of(line)["w"]) * int(fields_of(line).get("m", "1"))
                for line in lines_of(merged) if "sg13_lv" in line)
    assert pytest.approx(after) == before


@pytest.mark.parametrize("text, expected", [("0.38p", 0.38e-12), ("2u", 2e-6), ("1.82004m", 1.82004e-3),
                                            ("3meg", 3e6), ("5", 5.0), ("1e-6", 1e-6)])
def test_spice_numbers(text, expected):
    assert pytest.approx(fingers.value(text)) == expected


@pytest.mark.parametrize("text", ["", "u2", "2..u", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(fingers.FingerError):
        fingers.value(text)


def test_a_finger_without_width_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 d g s b sg13_lv_nmos l=0.5u\n")


def test_a_garbled_field_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 d g s b sg13_lv_nmos w=2u l=0.5u junk\n")


def test_a_finger_already_multiplied_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 d g s b sg13_lv_nmos w=2u l=0.5u m=4\n")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_a_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        fingers.main([str(source), str(tmp_path / "out.spice")])
