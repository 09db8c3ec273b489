"""Registered output check tests"""

import json

import pytest

from shalor import registered_outputs as outputs


def netlist(cells, output_bits, inputs=None):
    """Top module with clocks a and b on bits 2 and 3, one output and the given cells."""
    ports = {"clock_a": {"direction": "input", "bits": [2]}, "clock_b": {"direction": "input", "bits": [3]},
             "out": {"direction": "output", "bits": output_bits}}
    for name, bit in (inputs or {}).items():
        ports[name] = {"direction": "input", "bits": [bit]}
    netnames = {f"q{bit}": {"hide_name": 0, "bits": [bit]} for bit in range(10, 20)}
    return {"ports": ports, "cells": cells, "netnames": netnames}


def flop(clock, q, kind="$_DFF_PN0_", d=4):
    return {"type": kind, "connections": {"C": [clock], "D": [d], "R": ["1"], "Q": [q]}}


def gate(kind, y, *inputs):
    return {"type": kind, "connections": {**dict(zip("ABC", [[bit] for bit in inputs])), "Y": [y]}}


def test_an_output_straight_from_a_flop_passes():
    print("outputs test: one flip-flop on the output")
    module = netlist({"f": flop(2, 10)}, [10])
    assert outputs.check(module, ("out",)) == {}


def test_a_decode_of_two_flops_on_one_clock_fails():
    print("outputs test: an AND of two flip-flops on clock a")
    module = netlist({"f": flop(2, 10), "g": flop(2, 11), "and": gate("$_AND_", 12, 10, 11)}, [12])
    failing = outputs.check(module, ("out",))
    assert list(failing) == ["out"]
    assert "2 flip-flops on the rise of clock_a" in failing["out"]


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_flops_on_two_clocks_may_meet(first, second):
    print(f"outputs test: an AND of flip-flops on bits {first} and {second}")
    module = netlist({"f": flop(first, 10), "g": flop(second, 11), "and": gate("$_AND_", 12, 10, 11)}, [12])
    assert outputs.check(module, ("out",)) == {}


@pytest.mark.parametrize("kinds", [("$_DFF_PN0_", "$_DFF_NN0_"), ("$_DFF_NN0_", "$_DFF_PN0_")])
def test_flops_on_opposite_edges_may_meet(kinds):
    print(f"outputs test: flip-flops of types {kinds[0]} and {kinds[1]} on clock a")
    module = netlist({"f": flop(2, 10, kinds[0]), "g": flop(2, 11, kinds[1]),
                      "or": gate("$_OR_", 12, 10, 11)}, [12])
    assert outputs.check(module, ("out",)) == {}


def test_an_inverted_clock_is_the_same_edge_as_a_falling_flop():
    print("outputs test: a rising flip-flop on the inverse of clock a beside a falling one on clock a")
    module = netlist({"inverse": gate("$_NOT_", 5, 2), "f": flop(5, 10), "g": flop(2, 11, "$_DFF_NN0_"),
                      "and": gate("$_AND_", 12, 10, 11)}, [12])
    failing = outputs.check(module, ("out",))
    assert "on the fall of clock_a" in failing["out"]


def test_an_input_through_gates_fails():
    print("outputs test: an input ANDed with a flip-flop")
    module = netlist({"f": flop(2, 10), "and": gate("$_AND_", 12, 10, 6)}, [12], inputs={"enable": 6})
    assert "enable" in outputs.check(module, ("out",))["out"]


def test_each_bit_of_a_bus_is_checked():
    print("outputs test: a two-bit output with its second bit decoded")
    module = netlist({"f": flop(2, 10), "g": flop(2, 11), "h": flop(2, 13),
                      "xor": gate("$_XOR_", 12, 11, 13)}, [10, 12])
    assert list(outputs.check(module, ("out",))) == ["out[1]"]


@pytest.mark.parametrize("cells, output_bits", [
    ({"f": {"type": "$lut", "connections": {"Y": [10]}}}, [10]),
    ({"f": {"type": "$_DFF_P_", "connections": {"D": [4]}}}, [10]),
    ({"f": flop(2, 10), "g": flop(2, 10)}, [10]),
    ({"f": flop(2, 10)}, [11]),
])
def test_a_garbled_netlist_fails(cells, output_bits):
    print(f"outputs test: garbled cells {sorted(cells)} on output bits {output_bits}")
    with pytest.raises(outputs.OutputError):
        outputs.check(netlist(cells, output_bits), ("out",))


def test_a_missing_output_or_module_fails(tmp_path):
    print("outputs test: an output that is not there, and files without the module")
    with pytest.raises(outputs.OutputError):
        outputs.check(netlist({"f": flop(2, 10)}, [10]), ("missing",))
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"modules": {}}))
    with pytest.raises(outputs.OutputError):
        outputs.read_module(empty)
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    with pytest.raises(outputs.OutputError):
        outputs.read_module(broken)
