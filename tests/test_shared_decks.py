"""Shared deck tests"""

import threading

import pytest

from shalor import shared_decks, spice
from shalor.spice import SimulationError

DECK = """Divider for the share test
.include {include}
v1 top 0 dc {{vdd}}
r1 top mid 2k
r2 mid 0 {{vdd/1.2*1k}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(mid)
dc v1 0 1.2 0.3
wrdata {output} v(mid)
.endc
.end
"""


def bench_folder(root, bench, corner="typ"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def write_deck(folder, parameter="vdd=1.2", output=None, comment="* header"):
    include = folder / "header.spice"
    include.write_text(f"{comment}\n.param {parameter}\n")
    output = output or folder / "divider.txt"
    deck = folder / "divider.sp"
    deck.write_text(DECK.format(include=include, output=output))
    return deck


@pytest.fixture
def signoff_dir(tmp_path, monkeypatch):
    # Place the benches as signoff does
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "blocks" / "typ"))
    return tmp_path


# keys


def test_key_same_deck_in_two_folders(tmp_path):
    first, second = bench_folder(tmp_path, "blocks"), bench_folder(tmp_path, "loop")
    key = shared_decks.deck_key(write_deck(first), first, ["divider.txt"])
    assert key is not None
    assert shared_decks.deck_key(write_deck(second, comment="* other bench"), second,
                                 ["divider.txt"]) == key


def test_key_follows_included_text(tmp_path):
    first, second = bench_folder(tmp_path, "blocks"), bench_folder(tmp_path, "loop")
    key = shared_decks.deck_key(write_deck(first), first, ["divider.txt"])
    assert shared_decks.deck_key(write_deck(second, "vdd=1.14"), second, ["divider.txt"]) != key


def test_key_follows_output_names(tmp_path):
    folder = bench_folder(tmp_path, "blocks")
    deck = write_deck(folder)
    assert shared_decks.deck_key(deck, folder, ["divider.txt"]) != shared_decks.deck_key(
        write_deck(folder, output=folder / "other.txt"), folder, ["other.txt"])


def test_key_refuses_unlisted_write(tmp_path):
    folder = bench_folder(tmp_path, "blocks")
    assert shared_decks.deck_key(write_deck(folder), folder, []) is None


def test_key_refuses_unknown_path(tmp_path):
    folder = bench_folder(tmp_path, "blocks")
    deck = write_deck(folder)
    deck.write_text(deck.read_text().replace(".end\n", ".include /nowhere/absent.sp\n.end\n"))
    assert shared_decks.deck_key(deck, folder, ["divider.txt"]) is None


def test_key_refuses_relative_include(tmp_path):
    folder = bench_folder(tmp_path, "blocks")
    deck = write_deck(folder)
    deck.write_text(deck.read_text().replace(".end\n", ".include cells.spice\n.end\n"))
    assert shared_decks.deck_key(deck, folder, ["divider.txt"]) is None


def test_division_is_not_a_path():
    assert shared_decks.PATH.findall("r2 mid 0 {vdd/1.2*1k} {1/(2*pi)}") == []
    assert shared_decks.PATH.findall('.include "/opt/kit/models.lib"') == ["/opt/kit/models.lib"]


def test_no_share_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert shared_decks.share_folder() is None


# runs


def test_second_bench_takes_first_run(signoff_dir, capsys):
    first, second = bench_folder(signoff_dir, "blocks"), bench_folder(signoff_dir, "loop")
    text = spice.run(write_deck(first), first, outputs=["divider.txt"])
    assert "exit 0" in capsys.readouterr().err

    # Expect no second ngspice run and the same outputs and text
    again = spice.run(write_deck(second), second, outputs=["divider.txt"])
    message = capsys.readouterr().err
    assert "exit 0" not in message
    assert f"the same deck's outputs from {first}" in message
    assert again == text
    assert (second / "divider.txt").read_text() == (first / "divider.txt").read_text()
    assert (second / "divider.log").read_text() == text
    assert spice.last_cpu() > 0


def test_deck_without_outputs_is_shared(signoff_dir, capsys):
    first, second = bench_folder(signoff_dir, "bank"), bench_folder(signoff_dir, "blocks")
    decks = []
    for folder in (first, second):
        deck = write_deck(folder)
        deck.write_text("\n".join(line for line in deck.read_text().splitlines() if "wrdata" not in line) + "\n")
        decks.append(deck)
    text = spice.run(decks[0], first)
    assert "exit 0" in capsys.readouterr().err

    # Expect the printed text back without a second run
    assert spice.run(decks[1], second) == text
    assert "exit 0" not in capsys.readouterr().err


def test_changed_deck_runs_again(signoff_dir, capsys):
    first, second = bench_folder(signoff_dir, "blocks"), bench_folder(signoff_dir, "loop")
    spice.run(write_deck(first), first, outputs=["divider.txt"])
    capsys.readouterr()

    # Give the second bench another supply
    spice.run(write_deck(second, "vdd=1.14"), second, outputs=["divider.txt"])
    assert "exit 0" in capsys.readouterr().err
    assert (second / "divider.txt").read_text() != (first / "divider.txt").read_text()


def test_failed_run_is_not_kept(signoff_dir, capsys):
    first, second = bench_folder(signoff_dir, "blocks"), bench_folder(signoff_dir, "loop")

    # Break the first bench's deck in its output list only
    with pytest.raises(SimulationError, match="absent.txt is missing"):
        spice.run(write_deck(first), first, outputs=["divider.txt", "absent.txt"])
    with pytest.raises(SimulationError, match="absent.txt is missing"):
        spice.run(write_deck(second), second, outputs=["divider.txt", "absent.txt"])
    assert capsys.readouterr().err.count("exit 0") == 2


def test_side_by_side_runs_share_one(signoff_dir, capsys):
    folders = [bench_folder(signoff_dir, bench) for bench in ("blocks", "loop", "bank")]
    decks = [write_deck(folder) for folder in folders]
    texts = {}

    # Start three benches on one deck at once
    def start(index):
        texts[index] = spice.run(decks[index], folders[index], outputs=["divider.txt"])

    threads = [threading.Thread(target=start, args=(index,)) for index in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert capsys.readouterr().err.count("exit 0") == 1
    assert texts[0] == texts[1] == texts[2]
