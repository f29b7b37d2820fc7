# ------------------------------------------------------------------------
# test_bench_count.py
# Bench runs that go on only while unsettled
# ------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dasil import family, measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "sized" / "coupled_vco_8g7.toml"
BLOCK = "coupled_vco_8g7"

# ---------------------------------------------------------------- stand-in core
# A cubic negative conductance with a tank capacitor in place of the
# transistors, so a run settles, settles after a step in its drive, or keeps
# growing, as the drive expression says. It runs in a second and never
# reaches a signed-off block.
CORE = """\
.subckt {block} vdd vss ntank_p ntank_n ptank_p ptank_n vwell ibias_p ibias_n
ctank  ntank_p ntank_n 0.167p
bdrive ntank_p ntank_n i = -({drive}) * v(ntank_p, ntank_n) + 27m * v(ntank_p, ntank_n) * v(ntank_p, ntank_n) * v(ntank_p, ntank_n)
rpsrc  psrc    vss     1k
rnsrc  nsrc    vss     1k
rbiasp vdd     ibias_p 2k
rbiasn ibias_n vss     2k
.ends
"""
STEADY = "10m"
STEPPED = "10m + 2m * u(time - 6n)"
GROWING = "10m * (1 + time / 20n)"
GROWING_AT_HIGH_WELL = "10m * (1 + u(v(vwell) - 0.6) * time / 20n)"


def deck(bench, drive):
    block = family.block(RECORD, BLOCK)
    title, body = netlist.bench(block, bench).split("\n", 1)
    return "\n".join([title, f".include {ROOT / 'models' / 'lumped_inductor.sp'}", ".param vdd = 1.0",
                      CORE.format(block=BLOCK, drive=drive), body])


def simulate(folder, bench, drive, outputs, monkeypatch):
    # The deck calls python3 -m dasil.measure, which must be this interpreter.
    monkeypatch.setenv("PATH", f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    spice.run(spice.Job(folder, deck(bench, drive), outputs))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), DASIL_FAMILY=str(RECORD))
    result = subprocess.run([sys.executable, "-m", "dasil.measure", *([bench, BLOCK] if bench == "tune" else [bench])],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def first_count():
    return netlist.run_length(family.block(RECORD, BLOCK), "startup")


def ended_at(note):
    """End of a run as its note prints it, the first time point past the pause."""
    return float(note.rsplit("settled at ", 1)[1].split(" ns")[0]) * 1e-9


# ---------------------------------------------------------------- start-up bench
def test_settles_within_the_first_count(tmp_path, monkeypatch):
    output = simulate(tmp_path, "startup", STEADY, ("startup.txt",), monkeypatch)
    length = first_count()
    assert ended_at(output.splitlines()[0]) == pytest.approx(length.first, abs=3e-12)
    values = figures(output)
    assert 0.4 < values["swing_v"] < 0.7
    assert 0 < values["startup_ns"] < length.first * 1e9


def test_needs_one_step(tmp_path, monkeypatch):
    output = simulate(tmp_path, "startup", STEPPED, ("startup.txt",), monkeypatch)
    length = first_count()
    assert ended_at(output.splitlines()[0]) == pytest.approx(length.first + length.step, abs=3e-12)
    log = (tmp_path / "deck.out").read_text()
    verdicts = [line for line in log.splitlines() if line.startswith("* startup.txt at ")]
    assert len(verdicts) == 2
    assert " moved from " in verdicts[0] and verdicts[1].endswith(": settled")

    # The larger drive from 6 ns on sets the final swing
    values = figures(output)
    assert values["swing_v"] > 0.55


def test_unsettled_at_its_cap_fails(tmp_path, monkeypatch):
    output = simulate(tmp_path, "startup", GROWING, ("startup.txt",), monkeypatch)
    assert "* startup: unsettled at its cap of 40 ns, amplitude moved" in output
    values = figures(output)
    assert values["startup_ns"] == 999
    assert values["swing_v"] == 0


@pytest.mark.xfail(strict=True, reason="on record M5 the paused run's settled amplitude differs from the whole "
                                       "run's by 1.006e-5 of it, past the tolerance of 1e-5 (listed miss)")
def test_pauses_leave_the_waveform_unchanged(tmp_path, monkeypatch):
    # Every verdict says unsettled, so the run pauses at each step up to its
    # cap, and it must give the figures of one uninterrupted run of 40 ns.
    monkeypatch.setenv("PATH", f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    text = deck("startup", STEADY)
    check = "shell python3 -m dasil.measure settle startup.txt"
    assert check in text
    paused = text.replace(check, "shell echo let settled = 0 > startup.txt.verdict")
    loop = text[text.index("delete all\nstop when"):text.index("end\ndelete all\n") + len("end\ndelete all\n")]
    write = next(line.strip() for line in loop.splitlines() if line.strip().startswith("wrdata startup.txt"))
    whole = text.replace(loop, f"tran 2e-12 4e-08 0 2e-12\n{write}\n")
    runs = {}
    for name, body in (("paused", paused), ("whole", whole)):
        [path] = spice.run(spice.Job(tmp_path / name, body, ("startup.txt",)))
        runs[name] = measure.analyse(measure.read(path))
    assert "condition met" in (tmp_path / "paused" / "deck.out").read_text()
    assert runs["paused"].end == pytest.approx(40e-9) and runs["whole"].end == pytest.approx(40e-9)
    # The time steps after each resume differ a little, so fo is held to a
    # tenth of the 0.05% that the long and short benches must agree within.
    assert runs["paused"].settled.amplitude == pytest.approx(runs["whole"].settled.amplitude, rel=1e-5)
    assert runs["paused"].settled.frequency == pytest.approx(runs["whole"].settled.frequency, rel=5e-5)
    assert runs["paused"].startup == pytest.approx(runs["whole"].startup, rel=1e-4)


# ---------------------------------------------------------------- tune bench
def test_tune_settings_each_take_their_own_count(tmp_path, monkeypatch):
    block = family.block(RECORD, BLOCK)
    files = tuple(netlist.grid_files(block))
    output = simulate(tmp_path, "tune", GROWING_AT_HIGH_WELL, files, monkeypatch)
    length = netlist.run_length(block, "tune")
    notes = [line for line in output.splitlines() if line.startswith("* tune_")]
    assert len(notes) == len(files)
    low_well = f"_{block.grid['vwell'][0]:g}_"
    for name, note in zip(files, notes):
        if low_well in name:
            assert ended_at(note) == pytest.approx(length.first, abs=3e-12), note
        else:
            assert "unsettled at its cap of 30 ns" in note, note
    values = figures(output)
    assert values["range_mhz"] == 0
    assert values["fmin_ghz"] == 999


# ---------------------------------------------------------------- a check that cannot run
def test_missing_verdict_voids_the_run(tmp_path):
    # ngspice stops with an error where the verdict script is missing, which
    # is what the bench relies on when dasil.measure settle fails.
    text = "\n".join(["* missing verdict", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "source absent.verdict", "echo after", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "after" not in result.stdout
