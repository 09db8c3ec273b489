"""Shared deck tests"""

import os
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import pytest

from shalor import bank, blocks, loop, shared_decks, spice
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
    first, second = bench_folder(signoff_dir, "bank"), bench_folder(signoff_dir, "loop")

    # Print a figure and write no file
    for folder in (first, second):
        (folder / "op.sp").write_text("Divider\nv1 top 0 dc 1.2\nr1 top mid 2k\nr2 mid 0 1k\n"
                                      ".control\nop\nprint v(mid)\n.endc\n.end\n")
    text = spice.run(first / "op.sp", first)
    assert spice.run(second / "op.sp", second) == text
    assert capsys.readouterr().err.count("exit 0") == 1
    assert "v(mid) = 4.0" in text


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


# slots


def test_background_slots_are_held_apart(tmp_path):
    held = []

    def take():
        with shared_decks.background_slot(tmp_path, slots=2, spare=0) as index:
            held.append(index)

    # Hold both slots, so that a third deck waits until one frees
    with shared_decks.background_slot(tmp_path, slots=2, spare=0) as first:
        with shared_decks.background_slot(tmp_path, slots=2, spare=0) as second:
            waiter = threading.Thread(target=take)
            waiter.start()
            waiter.join(timeout=1.5)
            assert waiter.is_alive()
            assert held == []
        waiter.join(timeout=5)
    assert not waiter.is_alive()
    assert (first, second, held) == (0, 1, [1])


def transient_deck(folder, parameter="vdd=1.2"):
    # Swap the sweep for a short transient
    deck = write_deck(folder, parameter)
    deck.write_text(deck.read_text().replace("dc v1 0 1.2 0.3", "tran 1n 10n"))
    return deck


def test_background_transients_take_a_slot(signoff_dir, monkeypatch):
    folder = bench_folder(signoff_dir, "blocks")
    taken = []
    real = shared_decks.background_slot

    def counted(share, key=0.0, hint=None):
        taken.append((share, hint))
        return real(share, key=key, hint=hint)

    monkeypatch.setattr(shared_decks, "background_slot", counted)

    # Run one transient at the normal priority and one in the background
    spice.run(transient_deck(folder), folder, outputs=["divider.txt"])
    assert taken == []
    with spice.background():
        spice.run(transient_deck(folder, "vdd=1.14"), folder, outputs=["divider.txt"])
    share = signoff_dir / "spec" / shared_decks.FOLDER_NAME
    assert len(taken) == 1 and taken[0][0] == share
    assert taken[0][1].parent == share and taken[0][1].name.endswith(".start_by")

    # Run a sweep in the background without a slot
    with spice.background():
        spice.run(write_deck(folder, "vdd=1.26"), folder, outputs=["divider.txt"])
    assert len(taken) == 1


def test_transient_is_found(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\n  tran 5p 10n\n.endc\n")
    assert spice.transient(deck)
    deck.write_text("title\n.tran 5p 10n\n")
    assert spice.transient(deck)
    deck.write_text("title\n.control\nac dec 10 1 1g\n* tran in a comment\nop\n.endc\n")
    assert not spice.transient(deck)


def test_waiting_decks_take_slots_by_start_time(tmp_path):
    order = []

    def take(key):
        with shared_decks.background_slot(tmp_path, slots=1, key=key, spare=0):
            order.append(key)

    # Queue the later deck first, then the sooner one, while the slot is held
    with shared_decks.background_slot(tmp_path, slots=1, key=100.0, spare=0):
        later = threading.Thread(target=take, args=(300.0,))
        later.start()
        time.sleep(0.5)
        sooner = threading.Thread(target=take, args=(200.0,))
        sooner.start()
        time.sleep(0.5)
        assert order == []
    later.join(timeout=5)
    sooner.join(timeout=5)
    assert order == [200.0, 300.0]


def test_hint_moves_a_waiting_deck_up(tmp_path):
    order = []
    hint = tmp_path / "deck.start_by"

    def take(key, hint=None):
        with shared_decks.background_slot(tmp_path, slots=1, key=key, hint=hint, spare=0):
            order.append(key)

    # Queue the shared deck behind another, then leave a sooner time for it
    with shared_decks.background_slot(tmp_path, slots=1, key=100.0, spare=0):
        other = threading.Thread(target=take, args=(200.0,))
        other.start()
        time.sleep(0.5)
        shared = threading.Thread(target=take, args=(300.0, hint))
        shared.start()
        time.sleep(0.5)
        shared_decks.leave_hint(hint, 150.0)
        shared_decks.leave_hint(hint, 250.0)
        assert shared_decks.read_hint(hint) == 150.0
        time.sleep(0.5)
    other.join(timeout=5)
    shared.join(timeout=5)
    assert order == [300.0, 200.0]


def test_spare_slot_only_beside_an_idle_core(tmp_path, monkeypatch):
    idle = {"now": False}
    monkeypatch.setattr(shared_decks, "idle_core", lambda: idle["now"])
    held = []

    def take():
        with shared_decks.background_slot(tmp_path, slots=1, spare=1) as index:
            held.append(index)

    # Hold the one slot, so that a second deck waits while no core is idle
    with shared_decks.background_slot(tmp_path, slots=1, spare=1):
        waiter = threading.Thread(target=take)
        waiter.start()
        waiter.join(timeout=1.5)
        assert waiter.is_alive()

        # Free a core, and the deck takes the spare slot
        idle["now"] = True
        waiter.join(timeout=5)
        assert not waiter.is_alive()
    assert held == [1]


def test_idle_core_from_the_load_line(tmp_path):
    line = tmp_path / "loadavg"

    # Count the asking task among the seven running
    line.write_text("7.95 7.20 6.10 7/612 40211\n")
    assert shared_decks.runnable_tasks(line) == 7
    assert shared_decks.idle_core(8, line)
    for running in (8, 9):
        line.write_text(f"7.95 7.20 6.10 {running}/612 40211\n")
        assert not shared_decks.idle_core(8, line)

    # Take a garbled or missing line as no idle core
    line.write_text("7.95 7.20\n")
    assert shared_decks.runnable_tasks(line) is None
    assert not shared_decks.idle_core(8, line)
    assert not shared_decks.idle_core(8, tmp_path / "missing")


def test_tickets_of_ended_processes_are_dropped(tmp_path):
    # Leave a ticket of a process that no longer runs, ahead of a live one
    ended = subprocess.Popen(["true"])
    ended.wait()
    (tmp_path / f"{1.0:016.3f}-1-{ended.pid}-1").touch()
    live = f"{2.0:016.3f}-2-{os.getpid()}-1"
    (tmp_path / live).touch()
    assert shared_decks.first_waiting(tmp_path) == live
    assert sorted(path.name for path in tmp_path.iterdir()) == [live]


def test_chain_moves_the_start_sooner(monkeypatch):
    monkeypatch.setattr(spice, "_deadline", 10_000.0)
    assert spice.start_by() == 10_000.0
    with spice.chain(10):
        assert spice.start_by() == 10_000.0 - 600.0

        # Carry the lead into another thread
        found = []
        worker = threading.Thread(target=spice.carried(lambda: found.append(spice.start_by())))
        worker.start()
        worker.join()
        assert found == [10_000.0 - 600.0]
    assert spice.start_by() == 10_000.0


def test_deadline_is_three_quarters_of_the_limit(monkeypatch):
    monkeypatch.setattr(spice, "_deadline", None)
    monkeypatch.setattr(spice.time, "time", lambda: 1000.0)
    spice.set_deadline(45)
    assert spice.start_by() == 1000.0 + 0.75 * 45 * 60


def test_bench_limits_match_the_configuration():
    # Read each bench's minutes from the sign-off configuration
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "shalor.toml").read_text())
    minutes = {bench["name"]: bench.get("minutes") for bench in config["bench"]}
    assert minutes["blocks"] == blocks.LIMIT_MINUTES
    assert minutes["loop"] == loop.LIMIT_MINUTES
    assert minutes["bank"] == bank.LIMIT_MINUTES
