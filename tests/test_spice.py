# ----------------------------------------------------------------------------
# test_spice.py    Deck templates and repeated transients
# ----------------------------------------------------------------------------

import subprocess
import sys
import threading
import time

import pytest

from olats import spice
from olats.measure import MeasureError


@pytest.fixture
def template(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.options @OPTIONS@\n.include \"@NETLIST@\"\n")
    return path


def test_fill_replaces_every_marker(template):
    text = spice.fill(template, {"OPTIONS": "reltol=8e-5", "NETLIST": "cells.spice"})
    assert text == "title\n.options reltol=8e-5\n.include \"cells.spice\"\n"


def test_fill_fails_on_unknown_marker(template):
    with pytest.raises(MeasureError):
        spice.fill(template, {"OPTIONS": "", "NETLIST": "x", "HEADER": "y"})


def test_fill_fails_on_unfilled_marker(template):
    with pytest.raises(MeasureError):
        spice.fill(template, {"OPTIONS": ""})


def fake_runs(outcomes, seen):
    def simulate(folder, name, text):
        seen.append(text.splitlines()[1])
        (folder / f"{name}.log").write_text("log\n")
        outcome = outcomes.pop(0)
        if outcome is not None:
            raise outcome
        return "done"
    return simulate


def test_stall_repeats_with_next_tolerance(template, tmp_path, monkeypatch):
    seen = []
    stall = spice.Stalled("stop")
    monkeypatch.setattr(spice, "simulate", fake_runs([stall, stall, stall, None], seen))
    log, repeats = spice.transient(tmp_path, "top", template, {"NETLIST": "cells.spice"})
    assert (log, repeats) == ("done", 3)
    assert seen == [".options ", ".options reltol=8e-5", ".options trtol=10", ".options reltol=5e-5"]
    assert (tmp_path / "top.stalled0.log").exists() and (tmp_path / "top.stalled1.log").exists()


def test_loose_charge_falls_back_on_the_plain_ladder(template, tmp_path, monkeypatch):
    seen = []
    stall = spice.Stalled("stop")
    monkeypatch.setattr(spice, "simulate", fake_runs([stall, stall, None], seen))
    log, repeats = spice.transient(tmp_path, "trim_int", template, {"NETLIST": "cells.spice"}, spice.LOOSE_CHARGE)
    assert (log, repeats) == ("done", 2)
    assert seen == [".options chgtol=1e-13", ".options chgtol=1e-13 reltol=8e-5", ".options "]


def test_first_run_that_completes_is_kept(template, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "simulate", fake_runs([None], seen))
    assert spice.transient(tmp_path, "top", template, {"NETLIST": "cells.spice"})[1] == 0
    assert seen == [".options "]


def test_stall_at_every_tolerance_fails(template, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "simulate", fake_runs([spice.Stalled("stop")] * len(spice.TOLERANCES), []))
    with pytest.raises(MeasureError, match="every tolerance"):
        spice.transient(tmp_path, "top", template, {"NETLIST": "cells.spice"})


def test_other_failure_is_not_repeated(template, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "simulate", fake_runs([MeasureError("no model"), None], seen))
    with pytest.raises(MeasureError, match="no model"):
        spice.transient(tmp_path, "top", template, {"NETLIST": "cells.spice"})
    assert len(seen) == 1


def stopping_ngspice(monkeypatch, text):
    """ngspice replaced by a run that writes text to its log and exits with 1."""
    class Done:
        returncode = 1

    def run(command, cwd, stdout, stderr):
        stdout.write(text)
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", run)


@pytest.mark.parametrize("where", ['xmod.xfe.xqa:npn13g2_nx_vbic-instance q.xmod.xfe.xqa.qnpn13g2',
                                   'node "a"', 'node "xmod.b"'])
def test_simulate_classes_a_diode_stall(tmp_path, monkeypatch, where):
    stopping_ngspice(monkeypatch, f"doAnalyses: TRAN:  Timestep too small; time = 1.28794e-06, "
                                  f"timestep = 1.25e-20: trouble with {where}\n")
    with pytest.raises(spice.Stalled):
        spice.simulate(tmp_path, "top", "title\n")


@pytest.mark.parametrize("where", ['node "y1p"', 'node "xmod.ab"', 'xmod.xint1.xm1:sg13_lv_nmos-instance'])
def test_simulate_leaves_other_stops_unrepeated(tmp_path, monkeypatch, where):
    stopping_ngspice(monkeypatch, f"doAnalyses: TRAN:  Timestep too small; trouble with {where}\n")
    with pytest.raises(MeasureError) as caught:
        spice.simulate(tmp_path, "top", "title\n")
    assert not isinstance(caught.value, spice.Stalled)


def test_simulate_fails_on_error_line(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def run(command, cwd, stdout, stderr):
        stdout.write("Error: unknown subckt: olats_mod\n")
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", run)
    with pytest.raises(MeasureError) as caught:
        spice.simulate(tmp_path, "top", "title\n")
    assert not isinstance(caught.value, spice.Stalled)


# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------

def burn(seconds):
    """CPU time spent in a child process, as an ngspice run spends it."""
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)
    return seconds


def meet(mine, other, seconds):
    """Marks this side as started, waits for the other side, then burns; only runs side by side both meet."""
    mine.touch()
    deadline = time.monotonic() + 20
    while not other.exists():
        if time.monotonic() > deadline:
            raise MeasureError(f"{other.name} never started")
        time.sleep(0.01)
    return burn(seconds)


def test_side_by_side_runs_both_and_counts_the_foreground_alone(tmp_path):
    before = spice.cpu_seconds()
    background, foreground, used = spice.side_by_side(
        meet, (tmp_path / "background", tmp_path / "foreground", 0.8),
        lambda: meet(tmp_path / "foreground", tmp_path / "background", 0.3))
    assert (background, foreground) == (0.8, 0.3)
    assert 0.25 < used < 0.6
    assert spice.cpu_seconds() - before > 1.05


def fail_in_background(message):
    raise MeasureError(message)


def test_side_by_side_passes_a_background_failure_on():
    with pytest.raises(MeasureError, match="stalled"):
        spice.side_by_side(fail_in_background, ("stalled",), lambda: 1)


# ----------------------------------------------------------------------------
# Simulation slots
# ----------------------------------------------------------------------------

def test_slot_without_setting_holds_nothing():
    with spice.slot(None) as number:
        assert number is None


def test_slots_are_handed_out_once_each(tmp_path):
    with spice.slot(f"{tmp_path}:2") as first, spice.slot(f"{tmp_path}:2", poll=0.01) as second:
        assert (first, second) == (0, 1)


def test_slot_waits_until_one_is_free(tmp_path):
    taken = threading.Event()

    def wait_for_slot():
        with spice.slot(f"{tmp_path}:1", poll=0.01):
            taken.set()

    with spice.slot(f"{tmp_path}:1"):
        waiting = threading.Thread(target=wait_for_slot)
        waiting.start()
        assert not taken.wait(0.3)
    assert taken.wait(5)
    waiting.join()


@pytest.mark.parametrize("setting", ["{folder}", "{folder}:0", "{folder}:two", ":3", "{folder}/missing:3"])
def test_garbled_slot_setting_fails(tmp_path, setting):
    with pytest.raises(MeasureError):
        with spice.slot(setting.format(folder=tmp_path)):
            pass


def test_bench_main_fails_on_garbled_slots(corner, capsys):
    assert spice.bench_main("trim_bench", lambda *arguments: {}, slots="nowhere") == 1
    assert capsys.readouterr().out.startswith("Error: trim_bench:")


# ----------------------------------------------------------------------------
# Command-bench entry
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_VDD", "1.08")):
        monkeypatch.setenv(name, value)


def test_bench_main_prints_figures_of_its_corner(corner, capsys):
    seen = []

    def run(folder, header, netlist, root, temp, vdd):
        seen.append((header, netlist, temp, vdd))
        return {"density_error": 0.0043}

    assert spice.bench_main("top_bench", run) == 0
    assert seen == [("header.spice", "cells.spice", -40.0, 1.08)]
    printed = capsys.readouterr().out
    assert "density_error = 0.0043" in printed and "cpu_s = " in printed


@pytest.mark.parametrize("damage", ["missing", "garbled", "failed"])
def test_bench_main_fails(corner, monkeypatch, capsys, damage):
    def run(*arguments):
        raise MeasureError("no data")

    if damage == "missing":
        monkeypatch.delenv("SIGNOFF_NETLIST")
    elif damage == "garbled":
        monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    assert spice.bench_main("top_bench", run) == 1
    assert capsys.readouterr().out.startswith("Error: top_bench:")
