# ------------------------------------------------------------------------
# test_measure.py
# Tests of the bench waveform figures
# ------------------------------------------------------------------------
import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dasil import check_fo, family, measure, netlist, spice, tank
from dasil.measure import COLUMNS, FAIL_HIGH, FAIL_LOW, Run, Settled, WaveformError, Window
from dasil.netlist import grid_files

ROOT = Path(__file__).resolve().parent.parent
FAMILY = ROOT / "tests" / "cases" / "first_cut.toml"
RECORD = ROOT / "design" / "sized" / "coupled_vco_8g7.toml"
BLOCK = "coupled_vco_8g7"

FREQUENCY = 8.7e9
PERIOD = 1 / FREQUENCY
STEP = 2e-12
STOP = 40e-9
SUPPLY = 1.0
CURRENT = 5e-3


# ---------------------------------------------------------------- waveforms
def cycles(amplitudes, periods=None, samples=200):
    """Sine built cycle by cycle, each starting on a rising zero crossing."""
    periods = [PERIOD] * len(amplitudes) if periods is None else periods
    times, values, start = [], [], 0.0
    phase = 2 * np.pi * np.arange(samples) / samples
    for amplitude, period in zip(amplitudes, periods):
        times.append(start + period * np.arange(samples) / samples)
        values.append(amplitude * np.sin(phase))
        start += period
    times.append([start])
    values.append([0.0])
    return np.concatenate(times), np.concatenate(values)


def sine(envelope, frequency=FREQUENCY, stop=STOP):
    """Sine on the bench time step under an envelope given as a function of time."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * time)


def bench(time, ntank, ptank=None, current=CURRENT, **nodes):
    """Full set of bench nodes around a differential NMOS and PMOS tank signal."""
    ptank = ntank if ptank is None else ptank
    flat = np.ones_like(time)
    waves = {
        "time":         time,
        "v(ntank_p)":   0.5 + ntank / 2,
        "v(ntank_n)":   0.5 - ntank / 2,
        "v(ptank_p)":   0.3 + ptank / 2,
        "v(ptank_n)":   0.3 - ptank / 2,
        "v(xdut.psrc)": 0.7 * flat,
        "v(xdut.nsrc)": 0.2 * flat,
        "v(vwell)":     1.0 * flat,
        "v(ibias_p)":   0.5 * flat,
        "v(ibias_n)":   0.45 * flat,
        "v(vdd)":       SUPPLY * flat,
        "i(vdd)":       -current * flat,
    }
    for name, value in nodes.items():
        waves[f"v({name})"] = value * flat
    return waves


def write(path, waves):
    """Waveform file laid out as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    data = np.column_stack([waves[name] for name in COLUMNS])
    lines = ["".join(f" {name:<15}" for name in COLUMNS)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_operating_point(path, ntank=(0.9, 0.9), chokes=(2.5e-3, 2.5e-3)):
    names = ("v(ntank_p)", "v(ntank_n)", "i(l.xchoke_1.lmain)", "i(l.xchoke_2.lmain)")
    header = "".join(f" {name:<15}" for name in ("v(vdd)",) + names)
    row = "".join(f"{value: .8e} " for value in (SUPPLY, *ntank, *chokes))
    path.write_text(header + "\n" + row + "\n")
    return path


def run(amplitude=0.5, frequency=FREQUENCY, tank=None, ok=True, vwell=0.3, ibias=160e-6,
        current=CURRENT, stress=1.0, well=-0.3, earlier=None):
    """One grid run; earlier holds the amplitude, frequency, tank and current of the window before the last."""
    last = (amplitude, frequency, amplitude if tank is None else tank, current)
    earlier = last if earlier is None else earlier
    windows = tuple(Window(0.0, 1.0, values[0], values[1]) for values in (last, earlier))
    settled = Settled(ok, "" if ok else "not settled", windows)
    return Run(vwell=vwell, ibias_p=ibias, settled=settled,
               tank_amplitudes=(last[2], earlier[2]) if ok else (), currents=(last[3], earlier[3]),
               supply=SUPPLY, stress=stress, well_forward=well, startup=5e-9)


def run_measure(arguments, folder, family_file=None):
    environment = {name: value for name, value in os.environ.items() if name != "DASIL_FAMILY"}
    environment["SIGNOFF_DIR"] = str(folder)
    if family_file is not None:
        environment["DASIL_FAMILY"] = str(family_file)
    return subprocess.run([sys.executable, "-m", "dasil.measure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("* "):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"line {line!r} is not name = number"
        figures[match.group(1)] = float(match.group(2))
    return figures


# ---------------------------------------------------------------- hand calculation
def test_hand_calculation(tmp_path):
    time, ntank = sine(lambda t: 0.6 + 0 * t)
    _, ptank = sine(lambda t: 0.45 + 0 * t)
    waves = measure.read(write(tmp_path / "tune.txt", bench(time, ntank, ptank, current=5e-3)))
    result = measure.analyse(waves)
    assert result.settled.ok

    figures = measure.tune_figures([result])
    assert figures["fmin_ghz"] == pytest.approx(8.7, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(8.7, rel=1e-4)
    assert figures["range_mhz"] == pytest.approx(0.0, abs=1.0)
    assert figures["swing_min_v"] == pytest.approx(0.6, rel=2e-3)
    assert figures["core_current_ma"] == pytest.approx(5.0, rel=1e-6)
    assert figures["tank_ratio_max"] == pytest.approx(0.6 / 0.45, rel=4e-3)
    # The two windows of the settle check sample the peak at other phases,
    # and the figure is the larger over the smaller.
    amplitudes = [window.amplitude for window in result.settled.windows]
    assert figures["power_change_db"] == pytest.approx(20 * math.log10(max(amplitudes) / min(amplitudes)), abs=1e-9)
    assert figures["power_change_db"] < 1e-4

    # The PMOS gate falls to 0.3 - 0.225 V under psrc at 0.7 V, past the NMOS
    # gate's 0.5 + 0.3 V over nsrc at 0.2 V
    assert figures["vgs_peak_v"] == pytest.approx(0.625, rel=2e-3)
    assert figures["well_forward_v"] == pytest.approx(-0.3, abs=1e-9)


def test_operating_point_hand_values(tmp_path):
    path = write_operating_point(tmp_path / "op.txt", ntank=(0.92, 0.88), chokes=(2.0e-3, 3.0e-3))
    values = measure.read_operating_point(path)
    assert values["dc_ntank_v"] == pytest.approx(0.90)
    assert values["dc_nmos_ma"] == pytest.approx(5.0)


# ---------------------------------------------------------------- settle
def test_settle_clean_sine():
    time, signal = sine(lambda t: 0.37 + 0 * t, frequency=9.3e9)
    result = measure.settle(time, signal)
    assert result.ok, result.reason
    assert result.amplitude == pytest.approx(0.37, rel=5e-3)
    assert result.frequency == pytest.approx(9.3e9, rel=5e-3)


@pytest.mark.parametrize("sign", [-1, 1], ids=["growing", "shrinking"])
@pytest.mark.parametrize("change, ok", [(0.0105, False), (0.0095, True)])
def test_settle_amplitude_limit(sign, change, ok):
    last = 0.5
    earlier = last * (1 - sign * change)
    time, signal = cycles([0.1] * 10 + [earlier] * 20 + [last] * 20)
    result = measure.settle(time, signal)
    assert result.ok is ok, result.reason
    assert [window.amplitude for window in result.windows] == pytest.approx([last, earlier], rel=1e-9)


@pytest.mark.parametrize("sign", [-1, 1], ids=["slowing", "quickening"])
@pytest.mark.parametrize("change, ok", [(0.00105, False), (0.00095, True)])
def test_settle_period_limit(sign, change, ok):
    earlier = PERIOD * (1 - sign * change)
    periods = [earlier] * 30 + [PERIOD] * 20
    time, signal = cycles([0.5] * 50, periods)
    result = measure.settle(time, signal)
    assert result.ok is ok, result.reason
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-9)
    assert result.windows[1].frequency == pytest.approx(1 / earlier, rel=1e-9)


def test_settle_two_percent_is_far_outside():
    # A period 1.9% off passed the earlier 2% check, 165 MHz at 8.7 GHz.
    periods = [PERIOD * 1.019] * 30 + [PERIOD] * 20
    time, signal = cycles([0.5] * 50, periods)
    assert not measure.settle(time, signal).ok


@pytest.mark.parametrize("amplitude, ok", [(0.049, False), (0.051, True)])
def test_settle_minimum_amplitude(amplitude, ok):
    time, signal = cycles([amplitude] * 50)
    assert measure.settle(time, signal).ok is ok


@pytest.mark.parametrize("count, ok", [(40, False), (41, True)])
def test_settle_cycle_count(count, ok):
    time, signal = cycles([0.5] * count)
    assert measure.settle(time, signal).ok is ok


# ---------------------------------------------------------------- start-up
def crossing_after(time, signal, moment):
    crossings = measure.rising_crossings(time, signal)
    return crossings[crossings >= moment][0]


@pytest.mark.parametrize("final, threshold", [(0.6, 0.54), (0.42, 0.4), (0.8, 0.72)])
def test_startup_linear(final, threshold):
    rise = 10e-9
    time, signal = sine(lambda t: final * np.minimum(t / rise, 1.0))
    reached = rise * threshold / final
    begun = measure.startup_time(time, signal, final)
    assert reached < begun < reached + 2 * PERIOD


@pytest.mark.parametrize("final, threshold", [(0.6, 0.54), (0.42, 0.4)])
def test_startup_exponential(final, threshold):
    seed, growth = 1e-3, 1.2e-9
    time, signal = sine(lambda t: np.minimum(seed * np.exp(t / growth), final))
    reached = growth * math.log(threshold / seed)
    begun = measure.startup_time(time, signal, final)
    assert reached < begun < reached + 2 * PERIOD


@pytest.mark.parametrize("final, first", [(0.44, 0.401), (0.45, 0.406)])
def test_startup_threshold_near_044(final, first):
    amplitudes = [0.01, 0.1, 0.2, 0.397, 0.399, 0.401, 0.404, 0.406] + [final] * 5
    time, signal = cycles(amplitudes)
    ends = measure.rising_crossings(time, signal)

    # Time zero is no crossing, so cycle k ends on crossing k
    expected = ends[amplitudes.index(first)]
    assert measure.startup_time(time, signal, final) == pytest.approx(expected, rel=1e-9)


def test_startup_never_reaches_0v4():
    time, signal = sine(lambda t: 0.39 * np.minimum(t / 5e-9, 1.0))
    assert measure.startup_time(time, signal, 0.39) is None


def startup_folder(folder, final):
    time, ntank = sine(lambda t: final * np.minimum(t / 10e-9, 1.0))
    write(folder / "startup.txt", bench(time, ntank))
    write_operating_point(folder / "startup_op.txt")


def test_main_startup_prints_every_figure(tmp_path, monkeypatch):
    startup_folder(tmp_path, 0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 0

    result = run_measure(["startup"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"supply_v", "startup_ns", "swing_v", "dc_ntank_v", "dc_nmos_ma"}
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["supply_v"] == pytest.approx(SUPPLY)
    assert 9.0 < figures["startup_ns"] < 9.0 + 2 * PERIOD * 1e9
    assert figures["swing_v"] == pytest.approx(0.6, rel=2e-3)
    assert figures["dc_nmos_ma"] == pytest.approx(5.0)


def test_main_startup_below_0v4_prints_fail(tmp_path):
    startup_folder(tmp_path, 0.39)
    result = run_measure(["startup"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["startup_ns"] == FAIL_HIGH
    assert figures["swing_v"] == pytest.approx(0.39, rel=2e-3)


def test_main_prints_to_current_stdout(tmp_path, monkeypatch):
    startup_folder(tmp_path, 0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert measure.main(["startup"]) == 0
    assert "startup_ns = " in printed.getvalue()


# ---------------------------------------------------------------- grid figures
@pytest.mark.parametrize("ratios", [(1.3, 1 / 1.2), (1.2, 1 / 1.3), (1.3, 1 / 1.3)])
@pytest.mark.parametrize("reverse", [False, True])
def test_tank_ratio_max(ratios, reverse):
    runs = [run(amplitude=0.5, tank=0.5 * ratio) for ratio in ratios]
    runs = runs[::-1] if reverse else runs
    assert measure.tank_ratio_max(runs) == pytest.approx(1.3)


@pytest.mark.parametrize("position", [0, -1])
def test_tank_ratio_unsettled(position):
    runs = [run(tank=0.5), run(tank=0.5)]
    runs[position] = run(ok=False, tank=0.5)
    assert measure.tank_ratio_max(runs) == FAIL_HIGH


@pytest.mark.parametrize("spreads, worst", [
    (((0.5, 0.55), (0.4, 0.6)), 20 * math.log10(1.5)),
    (((0.4, 0.6), (0.5, 0.55)), 20 * math.log10(1.5)),
    (((0.55, 0.5), (0.6, 0.4)), 20 * math.log10(1.5)),
    (((0.3, 0.6), (0.5, 0.5)), 6.0206),
])
def test_power_change_db(spreads, worst):
    runs = [run(amplitude=amplitude, vwell=vwell, ibias=160e-6 + 40e-6 * index)
            for vwell, amplitudes in zip((0.3, 1.0), spreads)
            for index, amplitude in enumerate(amplitudes)]
    assert measure.power_change_db(runs) == pytest.approx(worst, abs=1e-4)
    assert measure.power_change_db(runs[::-1]) == pytest.approx(worst, abs=1e-4)


def test_power_change_within_each_well_setting():
    runs = [run(amplitude=0.5, vwell=0.3), run(amplitude=0.5, vwell=0.3, ibias=200e-6),
            run(amplitude=0.8, vwell=1.0), run(amplitude=0.8, vwell=1.0, ibias=200e-6)]
    assert measure.power_change_db(runs) == pytest.approx(0.0, abs=1e-12)


def test_power_change_unsettled():
    assert measure.power_change_db([run(), run(ok=False)]) == FAIL_HIGH


@pytest.mark.parametrize("reverse", [False, True])
def test_tune_figures_pick_worst(reverse):
    runs = [run(frequency=8.45e9, amplitude=0.62, current=6.1e-3, stress=1.21, well=-0.20),
            run(frequency=8.95e9, amplitude=0.47, current=7.3e-3, stress=1.12, well=0.05),
            run(frequency=8.70e9, amplitude=0.55, current=6.8e-3, stress=1.47, well=-0.40)]
    runs = runs[::-1] if reverse else runs
    figures = measure.tune_figures(runs)
    assert figures["fmin_ghz"] == pytest.approx(8.45)
    assert figures["fmax_ghz"] == pytest.approx(8.95)
    assert figures["range_mhz"] == pytest.approx(500.0)
    assert figures["swing_min_v"] == pytest.approx(0.47)
    assert figures["core_current_ma"] == pytest.approx(7.3)
    assert figures["vgs_peak_v"] == pytest.approx(1.47)
    assert figures["well_forward_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_tune_figures_unsettled(position):
    runs = [run(frequency=8.5e9), run(frequency=8.9e9), run(frequency=8.7e9)]
    runs[position] = run(ok=False, frequency=8.7e9, amplitude=0.6)
    figures = measure.tune_figures(runs)
    assert figures["fmin_ghz"] == FAIL_HIGH
    assert figures["fmax_ghz"] == FAIL_LOW
    assert figures["range_mhz"] == FAIL_LOW
    assert figures["swing_min_v"] == FAIL_LOW
    assert figures["core_current_ma"] == FAIL_HIGH
    assert figures["tank_ratio_max"] == FAIL_HIGH
    assert figures["power_change_db"] == FAIL_HIGH


@pytest.mark.parametrize("reverse", [False, True])
def test_tune_figures_read_the_worse_window(reverse):
    # Each run's windows differ, so a figure taken from the last window alone
    # reads the band wider, the swing larger and the current smaller.
    def windows(last, earlier):
        return (earlier, last) if reverse else (last, earlier)

    bottom_last, bottom_earlier = windows((0.62, 8.450e9, 0.60, 6.1e-3), (0.61, 8.458e9, 0.55, 6.3e-3))
    top_last, top_earlier = windows((0.47, 8.950e9, 0.50, 7.3e-3), (0.48, 8.941e9, 0.45, 7.2e-3))
    runs = [run(*bottom_last[:2], tank=bottom_last[2], current=bottom_last[3], earlier=bottom_earlier),
            run(*top_last[:2], tank=top_last[2], current=top_last[3], earlier=top_earlier)]
    figures = measure.tune_figures(runs)
    assert figures["fmin_ghz"] == pytest.approx(8.458)
    assert figures["fmax_ghz"] == pytest.approx(8.941)
    assert figures["range_mhz"] == pytest.approx(483.0)
    assert figures["swing_min_v"] == pytest.approx(0.47)
    assert figures["core_current_ma"] == pytest.approx(7.3)
    assert figures["tank_ratio_max"] == pytest.approx(0.61 / 0.55)
    assert measure.tune_figures(runs[::-1]) == figures


@pytest.mark.parametrize("reverse", [False, True])
def test_power_change_reads_the_worse_window(reverse):
    low = (0.40, FREQUENCY, 0.40, CURRENT)
    high = (0.60, FREQUENCY, 0.60, CURRENT)
    runs = [run(0.41, ibias=160e-6, earlier=low), run(0.58, ibias=240e-6, earlier=high)]
    runs = runs[::-1] if reverse else runs
    assert measure.power_change_db(runs) == pytest.approx(20 * math.log10(0.60 / 0.40))


def test_tune_figures_without_runs():
    with pytest.raises(WaveformError):
        measure.tune_figures([])


# ---------------------------------------------------------------- device stress
# At one sample the nodes take these values (others as in bench), so that one
# device terminal pair holds the largest difference of the run. The NMOS
# pair's sources sit on nsrc at 0.2 V, so its gate-source peaks are read
# from there and not from vss.
STRESS = [
    pytest.param({"ntank_n": 1.7}, 1.5, id="M1-gate-source"),
    pytest.param({"ntank_p": 1.8}, 1.6, id="M2-gate-source"),
    pytest.param({"ntank_p": -0.7, "ntank_n": 0.9}, 1.6, id="M1-M2-gate-drain"),
    pytest.param({"ptank_n": -1.2}, 1.9, id="M3-gate-source"),
    pytest.param({"ptank_p": -1.3}, 2.0, id="M4-gate-source"),
    pytest.param({"ptank_p": 1.2, "ptank_n": -0.4, "xdut.psrc": 0.4}, 1.6, id="M3-M4-gate-drain"),
    pytest.param({"ibias_p": -0.6}, 1.6, id="M5-M6-gate-source"),
    pytest.param({"ibias_p": 1.0, "xdut.psrc": -0.7}, 1.7, id="M5-gate-drain"),
    pytest.param({"ibias_n": 1.55}, 1.55, id="M7-M8-gate-source"),
    pytest.param({"ibias_n": -0.5, "xdut.nsrc": 1.25}, 1.75, id="M7-gate-drain"),
    pytest.param({"xdut.nsrc": -0.9}, 1.4, id="M1-M2-source-low"),
]


def stressed(spike):
    time, signal = cycles([0.3] * 50)
    waves = bench(time, signal)
    middle = len(time) // 2
    for name in ("ntank_p", "ntank_n"):
        waves[f"v({name})"][middle] = 0.5
    for name in ("ptank_p", "ptank_n"):
        waves[f"v({name})"][middle] = 0.3
    for name, value in spike.items():
        waves[f"v({name})"][middle] = value
    return waves


def test_stress_baseline():
    # M3 and M4 gate-source, 0.15 V under the 0.3 V tank against psrc at 0.7 V
    assert measure.device_stress(stressed({})) == pytest.approx(0.55)


@pytest.mark.parametrize("spike, peak", STRESS)
def test_stress_device(spike, peak):
    assert measure.device_stress(stressed(spike)) == pytest.approx(peak)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (6, 7), (7, 6), (8, 9), (9, 8)])
def test_stress_worst_run(first, second):
    runs = [measure.analyse(stressed(STRESS[index].values[0])) for index in (first, second)]
    peak = max(STRESS[first].values[1], STRESS[second].values[1])
    assert measure.tune_figures(runs)["vgs_peak_v"] == pytest.approx(peak)


@pytest.mark.parametrize("spike, forward", [
    ({"xdut.psrc": 1.3, "ptank_p": 1.1}, 0.3),
    ({"xdut.psrc": 1.2, "ptank_p": 1.4}, 0.4),
    ({"xdut.psrc": 1.2, "ptank_n": 1.35}, 0.35),
])
def test_well_forward(spike, forward):
    assert measure.well_forward(stressed(spike)) == pytest.approx(forward)


def test_well_forward_worst_run():
    source = measure.analyse(stressed({"xdut.psrc": 1.3}))
    drain = measure.analyse(stressed({"ptank_n": 1.45}))
    assert measure.tune_figures([source, drain])["well_forward_v"] == pytest.approx(0.45)
    assert measure.tune_figures([drain, source])["well_forward_v"] == pytest.approx(0.45)


# ---------------------------------------------------------------- reading
@pytest.fixture
def good_text(tmp_path):
    time, signal = cycles([0.5] * 3, samples=8)
    return write(tmp_path / "good.txt", bench(time, signal)).read_text()


def damage(text, kind):
    lines = text.split("\n")
    if kind == "garbled number":
        fields = lines[3].split()
        fields[2] = "0.5e-0.1"
        lines[3] = " ".join(fields)
    elif kind == "nan":
        fields = lines[3].split()
        fields[4] = "nan"
        lines[3] = " ".join(fields)
    elif kind == "wrong header":
        lines[0] = lines[0].replace("v(ntank_p)", "v(ntank_x)")
    elif kind == "swapped header":
        lines[0] = lines[0].replace("v(ntank_p)", "SWAP").replace("v(ntank_n)", "v(ntank_p)")
        lines[0] = lines[0].replace("SWAP", "v(ntank_n)")
    elif kind == "short row":
        lines[4] = " ".join(lines[4].split()[:-1])
    elif kind == "long row":
        lines[4] += " 1.0"
    elif kind == "empty":
        lines = []
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "repeated time":
        fields = lines[5].split()
        fields[0] = lines[4].split()[0]
        lines[5] = " ".join(fields)
    elif kind == "falling time":
        lines[4], lines[5] = lines[5], lines[4]
    return "\n".join(lines)


def test_read_good(tmp_path, good_text):
    waves = measure.read(tmp_path / "good.txt")
    assert set(waves) == set(COLUMNS)
    assert waves["i(vdd)"][0] == pytest.approx(-CURRENT)


def test_read_missing(tmp_path):
    with pytest.raises(WaveformError):
        measure.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", ["garbled number", "nan", "wrong header", "swapped header",
                                  "short row", "long row", "empty", "header only",
                                  "repeated time", "falling time"])
def test_read_bad(tmp_path, good_text, kind):
    path = tmp_path / "bad.txt"
    path.write_text(damage(good_text, kind))
    with pytest.raises(WaveformError):
        measure.read(path)


def operating_point_damage(text, kind):
    header, row = text.strip("\n").split("\n")
    if kind == "garbled number":
        row = row.replace("2.50000000e-03", "2.5e-3x", 1)
    elif kind == "wrong header":
        header = header.replace("i(l.xchoke_2.lmain)", "i(l.xchoke_3.lmain)")
    elif kind == "short row":
        row = " ".join(row.split()[:-1])
    elif kind == "second row":
        row = row + "\n" + row
    elif kind == "empty":
        return ""
    return header + "\n" + row + "\n"


def test_read_operating_point_missing(tmp_path):
    with pytest.raises(WaveformError):
        measure.read_operating_point(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", ["garbled number", "wrong header", "short row", "second row", "empty"])
def test_read_operating_point_bad(tmp_path, kind):
    text = write_operating_point(tmp_path / "op.txt").read_text()
    path = tmp_path / "bad_op.txt"
    path.write_text(operating_point_damage(text, kind))
    with pytest.raises(WaveformError):
        measure.read_operating_point(path)


# ---------------------------------------------------------------- command
def tune_folder(folder, family_file=FAMILY):
    time, signal = cycles([0.5] * 350, samples=40)
    block = family.block(family_file, BLOCK)
    names = grid_files(block)
    wells = [vwell for vwell in block.grid["vwell"] for _ in block.grid["ibias_p"]]
    for name, vwell in zip(names, wells):
        write(folder / name, bench(time, signal, vwell=vwell))
    return names


def test_main_tune_complete(tmp_path):
    tune_folder(tmp_path)
    result = run_measure(["tune", BLOCK], tmp_path, FAMILY)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["fmin_ghz"] == pytest.approx(8.7, rel=1e-6)
    assert figures["swing_min_v"] == pytest.approx(0.5, rel=1e-6)


def test_main_tune_notes_carry_each_grid_current(tmp_path):
    # No waveform holds the reference current, so each note must take it
    # from the grid in the order of the files, and the fo check must read it.
    names = tune_folder(tmp_path)
    result = run_measure(["tune", BLOCK], tmp_path, FAMILY)
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if line.startswith("* tune_")]
    assert [line.split(":")[0][2:] for line in notes] == names
    read = [check_fo.NOTE.match(line).groups()[:2] for line in notes]
    assert [(float(vwell), float(current)) for vwell, current in read] == [
        (0.3, 175.0), (0.3, 208.0), (0.3, 240.0), (1.0, 175.0), (1.0, 208.0), (1.0, 240.0)]


def test_main_tune_reads_the_committed_record(tmp_path):
    # The post reads the committed record when DASIL_FAMILY is not set
    tune_folder(tmp_path, RECORD)
    result = run_measure(["tune", BLOCK], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["fmax_ghz"] == pytest.approx(8.7, rel=1e-6)


def test_main_tune_missing_grid_file(tmp_path, monkeypatch):
    names = tune_folder(tmp_path)
    missing = names[len(names) // 2]
    (tmp_path / missing).unlink()
    monkeypatch.setenv("DASIL_FAMILY", str(FAMILY))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tune", BLOCK]) != 0

    result = run_measure(["tune", BLOCK], tmp_path, FAMILY)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_main_startup_missing_operating_point(tmp_path):
    startup_folder(tmp_path, 0.6)
    (tmp_path / "startup_op.txt").unlink()
    result = run_measure(["startup"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup_op.txt" in result.stderr


# ---------------------------------------------------------------- run length
def settled_at(stop, amplitude=0.6):
    return sine(lambda t: amplitude + 0 * t, stop=stop)


@pytest.mark.parametrize("bench_name", ["startup", "tune"])
@pytest.mark.parametrize("stop", [9.2e-9, 13.8e-9])
def test_settled_run_may_end_before_its_cap(tmp_path, bench_name, stop):
    path = write(tmp_path / "run.txt", bench(*settled_at(stop)))
    judged = measure.judged(path, bench_name)
    assert judged.settled.ok
    assert judged.end == pytest.approx(stop, abs=STEP)


@pytest.mark.parametrize("bench_name, cap", [("startup", 40e-9), ("tune", 30e-9)])
def test_unsettled_run_before_its_cap_fails(tmp_path, bench_name, cap):
    time, ntank = sine(lambda t: 0.2 + 0.3 * t / cap, stop=cap - STEP)
    path = write(tmp_path / "run.txt", bench(time, ntank))
    with pytest.raises(WaveformError, match=f"before its cap of {round(cap * 1e9)} ns"):
        measure.judged(path, bench_name)


@pytest.mark.parametrize("bench_name, cap", [("startup", 40e-9), ("tune", 30e-9)])
def test_unsettled_run_at_its_cap_names_the_cap(tmp_path, bench_name, cap):
    time, ntank = sine(lambda t: 0.2 + 0.3 * t / cap, stop=cap)
    path = write(tmp_path / "run.txt", bench(time, ntank))
    judged = measure.judged(path, bench_name)
    assert not judged.settled.ok
    assert judged.settled.reason.startswith(f"unsettled at its cap of {round(cap * 1e9)} ns, amplitude moved")


def test_startup_unsettled_at_cap_prints_failing_figures(tmp_path):
    time, ntank = sine(lambda t: 0.2 + 0.3 * t / 40e-9, stop=40e-9)
    write(tmp_path / "startup.txt", bench(time, ntank))
    write_operating_point(tmp_path / "startup_op.txt")
    result = run_measure(["startup"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "* startup: unsettled at its cap of 40 ns" in result.stdout
    figures = figures_of(result.stdout)
    assert figures["startup_ns"] == FAIL_HIGH
    assert figures["swing_v"] == FAIL_LOW


def test_startup_threshold_from_the_larger_window(tmp_path):
    # The swing still falls by 0.8% a window, so the 90% threshold is taken
    # from the earlier, larger window and the swing from the last one.
    # A cycle of 0.543 V passes 90% of the last window (0.5409 V) but not of
    # the earlier one (0.5454 V).
    amplitudes = [0.1, 0.2, 0.3, 0.4, 0.5, 0.543, 0.548] + [0.606] * 20 + [0.601] * 20
    time, signal = cycles(amplitudes)
    result = measure.analyse(bench(time, signal))
    assert result.settled.ok, result.settled.reason
    ends = measure.rising_crossings(time, signal)
    assert result.startup == pytest.approx(ends[amplitudes.index(0.548)], rel=1e-9)
    assert measure.startup_figures(result)["swing_v"] == pytest.approx(0.601, rel=1e-9)


# ---------------------------------------------------------------- settle verdict
@pytest.mark.parametrize("amplitudes, settled", [
    ([0.5] * 50, 1),
    ([0.1] * 10 + [0.49] * 20 + [0.5] * 20, 0),
    ([0.5] * 30, 0),
])
def test_settle_verdict_script(tmp_path, amplitudes, settled):
    time, signal = cycles(amplitudes)
    path = write(tmp_path / "tune_1.txt", bench(time, signal))
    result = run_measure(["settle", str(path)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert " = " not in result.stdout
    verdict = tmp_path / "tune_1.txt.verdict"
    assert verdict.read_text() == f"*ng_script\nlet settled = {settled}\n"


@pytest.mark.parametrize("kind", ["garbled number", "wrong header", "empty", "missing"])
def test_settle_verdict_of_a_bad_waveform_fails(tmp_path, good_text, kind):
    path = tmp_path / "tune_1.txt"
    if kind != "missing":
        path.write_text(damage(good_text, kind))
    result = run_measure(["settle", str(path)], tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "tune_1.txt.verdict").exists()


# ---------------------------------------------------------------- admittance
CASES = ROOT / "tests" / "cases"


def parallel(frequency, conductance, inductance, capacitance):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def write_admittance(path, frequency, total, load):
    """Sweep laid out as the admittance bench writes it, from the admittances of both parts."""
    voltages = (1 / np.asarray(total), 1 / np.asarray(load))
    lines = ["".join(f" {name:<17}" for name in measure.ADMITTANCE_COLUMNS)]
    for point, first, second in zip(frequency, *voltages):
        values = (point, first.real, first.imag, second.real, second.imag)
        lines.append("".join(f"{value: .10e} " for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_frequencies():
    return np.linspace(netlist.SWEEP["start"], netlist.SWEEP["stop"], netlist.SWEEP["points"])


@pytest.mark.parametrize("conductance", [2e-3, -1.5e-3], ids=["lossy", "negative"])
def test_admittance_parallel_glc(tmp_path, conductance):
    # 1 nH with 0.4 pF resonates at 1 / (2 pi 20 ps) = 7.957747 GHz.
    frequency = sweep_frequencies()
    total = parallel(frequency, conductance, 1e-9, 0.4e-12)
    load = parallel(frequency, 5e-3, 1e-9, 0.0)
    path = write_admittance(tmp_path / "admittance.txt", frequency, total, load)

    result = run_measure(["admittance"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"fo_ghz", "real_ms", "core_ms"}
    assert figures["fo_ghz"] == pytest.approx(7.957747, rel=1e-6)
    assert figures["real_ms"] == pytest.approx(conductance * 1e3, rel=1e-5)
    assert figures["core_ms"] == pytest.approx(conductance * 1e3 - 5.0, rel=1e-5)

    # Linear interpolation over 10 MHz steps leaves fo about 1.4e-7 high.
    exact = measure.admittance_figures(measure.read_admittance(path))
    assert exact["fo_ghz"] == pytest.approx(1 / (2 * math.pi * 20e-12) / 1e9, rel=3e-7)
    assert exact["real_ms"] == pytest.approx(conductance * 1e3, rel=1e-9)


@pytest.mark.parametrize("larger", ["low", "high"])
def test_admittance_picks_the_larger_peak(tmp_path, larger):
    # Two parallel tanks in series resonate near 7 and 11 GHz, with peaks
    # of 1 / 2 mS and 1 / 5 mS in either order.
    frequency = sweep_frequencies()
    low, high = (2e-3, 5e-3) if larger == "low" else (5e-3, 2e-3)
    tanks = ((low, 1e-9, 1 / ((2 * math.pi * 7e9) ** 2 * 1e-9)),
             (high, 1e-9, 1 / ((2 * math.pi * 11e9) ** 2 * 1e-9)))

    def total(point):
        return 1 / sum(1 / parallel(point, *tank) for tank in tanks)

    load = parallel(frequency, 3e-3, 1e-9, 0.0)
    path = write_admittance(tmp_path / "admittance.txt", frequency, total(frequency), load)
    sweep = measure.read_admittance(path)
    assert len(measure.resonances(sweep)) == 2

    guess = 7e9 if larger == "low" else 11e9
    expected = brentq(lambda point: total(point).imag, guess * 0.9, guess * 1.1, xtol=1.0)
    figures = measure.admittance_figures(sweep)
    assert figures["fo_ghz"] == pytest.approx(expected / 1e9, rel=1e-5)
    assert figures["real_ms"] == pytest.approx(total(expected).real * 1e3, rel=1e-4)
    assert figures["core_ms"] == pytest.approx((total(expected).real - 3e-3) * 1e3, rel=1e-4)


def test_admittance_good_case_passes(tmp_path):
    (tmp_path / "admittance.txt").write_text((CASES / "admittance_good.txt").read_text())
    result = run_measure(["admittance"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert 7.5 < figures_of(result.stdout)["fo_ghz"] < 8.0


@pytest.mark.parametrize("case", ["garbled", "nan", "header", "no_crossing"])
def test_admittance_bad_case_fails(tmp_path, case):
    (tmp_path / "admittance.txt").write_text((CASES / f"admittance_{case}.txt").read_text())
    result = run_measure(["admittance"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "admittance" in result.stderr


def test_admittance_missing_file(tmp_path):
    result = run_measure(["admittance"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "admittance.txt" in result.stderr


def test_admittance_zero_voltage(tmp_path):
    frequency = sweep_frequencies()[:3]
    path = write_admittance(tmp_path / "admittance.txt", frequency, [1e-3] * 3, [1e-3] * 3)
    path.write_text(path.read_text().replace(" 1.0000000000e+03", " 0.0000000000e+00", 1))
    with pytest.raises(WaveformError, match="zero voltage"):
        measure.read_admittance(path)


# ---------------------------------------------------------------- admittance bench
def test_admittance_bench_render():
    block = family.block(FAMILY, BLOCK)
    deck = netlist.bench(block, "admittance")
    assert "ikick" not in deck
    assert ".param vwell_v = 0.3\n.param ibias_p_a = 0.000175\n" in deck
    assert "itotal ntank_n ntank_p dc 0 ac 1\n" in deck
    assert "ac lin 1201 4e+09 1.6e+10\n" in deck
    assert "ikick" in netlist.bench(block, "startup")


def test_admittance_bench_load_against_tank_model(tmp_path):
    # The inductor copy of the bench is run alone, with its own sweep and
    # vectors, and compared with the Python model of the same inductors.
    block = family.block(FAMILY, BLOCK)
    deck = netlist.bench(block, "admittance").split("\n")
    elements = [line for line in deck if line.split()[:1] and line.split()[0][1:5] == "load"]
    assert [line.split()[0] for line in elements] == ["vload_supply", "xload_tank", "xload_choke_1",
                                                      "xload_choke_2", "iload"]
    sweep = [line for line in deck if line.startswith("ac lin ")]
    vectors = [line for line in deck if line.startswith("let load_")]
    assert len(sweep) == 1 and len(vectors) == 2

    text = "\n".join([f"* {BLOCK} inductors of the admittance bench",
                      f".include {ROOT / 'models' / 'lumped_inductor.sp'}",
                      f".param vdd = {block.supply}", *elements,
                      ".control", "set wr_singlescale", "set wr_vecnames", *sweep, *vectors,
                      "wrdata load.txt load_real load_imaginary", ".endc", ".end", ""])
    [path] = spice.run(spice.Job(tmp_path / "load", text, ("load.txt",)))

    lines = path.read_text().split("\n")
    assert lines[0].split() == ["frequency", "load_real", "load_imaginary"]
    data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    assert len(data) == netlist.SWEEP["points"]
    simulated = 1 / (data[:, 1] + 1j * data[:, 2])
    modelled = tank.side_admittance(block, 2 * np.pi * data[:, 0])
    assert np.max(np.abs(simulated / modelled - 1)) < 1e-6
