# ------------------------------------------------------------------------
# measure.py
# Oscillator figures from bench waveforms
# ------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dasil import family
from dasil.netlist import CAP, ROOT, grid_files

# A run is settled when its last cycles agree with the cycles before them.
# 2% of the period at 8.7 GHz would be 174 MHz of a 400 MHz band, so the
# period must agree far more tightly than the amplitude.
CYCLES = 20
PERIOD_TOLERANCE = 0.001
AMPLITUDE_TOLERANCE = 0.01
MINIMUM_AMPLITUDE = 0.05
STARTUP_FRACTION = 0.9
STARTUP_AMPLITUDE = 0.4

# Printed in place of a figure that a run cannot give, each on the failing
# side of its row (a maximum row gets a large number, a minimum row zero).
FAIL_HIGH = 999.0
FAIL_LOW = 0.0

COLUMNS = ("time", "v(ntank_p)", "v(ntank_n)", "v(ptank_p)", "v(ptank_n)", "v(xdut.psrc)", "v(xdut.nsrc)",
           "v(vwell)", "v(ibias_p)", "v(ibias_n)", "v(vdd)", "i(vdd)")


class WaveformError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def read_columns(path, columns, kind, empty, axis):
    """Rows of a wrdata file with the stated columns, whose first column must increase."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such {kind} file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if tuple(header) != columns:
        raise WaveformError(f"{path}: unexpected columns {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise WaveformError(f"{path}:{number}: expected {len(columns)} values, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise WaveformError(f"{path}: holds no {empty}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {axis} does not increase")
    return data


def read(path):
    data = read_columns(path, COLUMNS, "waveform", "waveform", "time")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


OPERATING_POINT = ("v(ntank_p)", "v(ntank_n)", "i(l.xchoke_1.lmain)", "i(l.xchoke_2.lmain)")


def read_operating_point(path):
    """NMOS tank voltage and NMOS pair current of the DC operating point."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such operating-point file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2 or tuple(lines[0][1:]) != OPERATING_POINT or len(lines[1]) != len(lines[0]):
        raise WaveformError(f"{path}: expected one row of {', '.join(OPERATING_POINT)}")
    try:
        values = dict(zip(OPERATING_POINT, (float(field) for field in lines[1][1:])))
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    return {"dc_ntank_v": (values["v(ntank_p)"] + values["v(ntank_n)"]) / 2,
            "dc_nmos_ma": (values["i(l.xchoke_1.lmain)"] + values["i(l.xchoke_2.lmain)"]) * 1e3}


def ends_at_cap(waves, bench):
    return waves["time"][-1] >= CAP[bench] * (1 - 1e-6)


# ---------------------------------------------------------------- cycles
def rising_crossings(time, signal):
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass(frozen=True)
class Window:
    start: float
    stop: float
    amplitude: float
    frequency: float


@dataclass
class Settled:
    ok: bool
    reason: str
    windows: tuple = ()

    @property
    def amplitude(self):
        return self.windows[0].amplitude if self.windows else 0.0

    @property
    def frequency(self):
        return self.windows[0].frequency if self.windows else 0.0


def window_amplitude(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        return 0.0
    return (signal[inside].max() - signal[inside].min()) / 2


def settle(time, signal, cycles=CYCLES):
    """The last cycles and the cycles before them, and whether the two agree."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < 2 * cycles + 1:
        return Settled(False, f"{len(crossings)} rising crossings, fewer than {2 * cycles + 1}")
    windows = []
    for edges in (crossings[-(cycles + 1):], crossings[-(2 * cycles + 1):-cycles]):
        start, stop = edges[0], edges[-1]
        windows.append(Window(start, stop, window_amplitude(time, signal, start, stop), cycles / (stop - start)))
    last, before = windows
    result = Settled(False, "", tuple(windows))
    period, earlier_period = 1 / last.frequency, 1 / before.frequency
    if last.amplitude < MINIMUM_AMPLITUDE:
        result.reason = f"amplitude {last.amplitude * 1e3:.1f} mV is below {MINIMUM_AMPLITUDE * 1e3:.0f} mV"
    elif abs(last.amplitude - before.amplitude) > AMPLITUDE_TOLERANCE * last.amplitude:
        result.reason = f"amplitude moved from {before.amplitude:.4f} V to {last.amplitude:.4f} V"
    elif abs(period - earlier_period) > PERIOD_TOLERANCE * period:
        result.reason = f"period moved from {earlier_period * 1e12:.3f} ps to {period * 1e12:.3f} ps"
    else:
        result.ok = True
    return result


def startup_time(time, signal, final):
    """End of the first cycle whose peak reaches both thresholds, or None."""
    threshold = max(STARTUP_FRACTION * final, STARTUP_AMPLITUDE)
    crossings = rising_crossings(time, signal)
    for start, stop in zip(crossings[:-1], crossings[1:]):
        if window_amplitude(time, signal, start, stop) >= threshold:
            return stop
    return None


# ---------------------------------------------------------------- one run
@dataclass
class Run:
    vwell: float
    ibias_p: float
    settled: Settled
    tank_amplitudes: tuple
    currents: tuple
    supply: float
    stress: float
    well_forward: float
    startup: float
    end: float = math.nan


def analyse(waves, ibias_p=math.nan):
    """Figures of one run; the reference current is the bench's setting, which no column holds.

    The PMOS tank amplitude and the supply current are taken in each of the
    two windows of the settle check, so each row can read the worse one.
    """
    time = waves["time"]
    ntank = waves["v(ntank_p)"] - waves["v(ntank_n)"]
    ptank = waves["v(ptank_p)"] - waves["v(ptank_n)"]
    settled = settle(time, ntank)
    if settled.ok:
        spans = [(time >= window.start) & (time <= window.stop) for window in settled.windows]
        tank_amplitudes = tuple(window_amplitude(time, ptank, window.start, window.stop)
                                for window in settled.windows)
    else:
        spans, tank_amplitudes = [np.ones_like(time, dtype=bool)], ()
    currents = tuple(-float(np.mean(waves["i(vdd)"][inside])) for inside in spans)
    final = max(window.amplitude for window in settled.windows) if settled.ok else 0.0
    begun = startup_time(time, ntank, final) if settled.ok else None
    return Run(vwell=float(np.median(waves["v(vwell)"])),
               ibias_p=ibias_p,
               settled=settled, tank_amplitudes=tank_amplitudes, currents=currents,
               supply=float(np.mean(waves["v(vdd)"])), stress=device_stress(waves),
               well_forward=well_forward(waves),
               startup=begun if begun is not None else math.nan,
               end=float(time[-1]))


def judged(path, bench, ibias_p=math.nan):
    """One run read from its waveform; it may end early only where it settled."""
    waves = read(path)
    run = analyse(waves, ibias_p)
    if run.settled.ok:
        return run
    if not ends_at_cap(waves, bench):
        raise WaveformError(f"{path}: the run ends unsettled at {run.end * 1e9:.3f} ns, before its cap of "
                            f"{CAP[bench] * 1e9:.0f} ns ({run.settled.reason})")
    run.settled.reason = f"unsettled at its cap of {CAP[bench] * 1e9:.0f} ns, {run.settled.reason}"
    return run


def lowest(run, name):
    return min(getattr(window, name) for window in run.settled.windows)


def highest(run, name):
    return max(getattr(window, name) for window in run.settled.windows)


def device_stress(waves):
    """Largest |VGS| or |VGD| of any core device over the whole run."""
    node = dict(waves)
    node["vss"] = np.zeros_like(waves["time"])
    devices = (
        ("v(ntank_n)", "v(xdut.nsrc)", "v(ntank_p)"),
        ("v(ntank_p)", "v(xdut.nsrc)", "v(ntank_n)"),
        ("v(ptank_n)", "v(xdut.psrc)", "v(ptank_p)"),
        ("v(ptank_p)", "v(xdut.psrc)", "v(ptank_n)"),
        ("v(ibias_p)", "v(vdd)", "v(xdut.psrc)"),
        ("v(ibias_p)", "v(vdd)", "v(ibias_p)"),
        ("v(ibias_n)", "vss", "v(xdut.nsrc)"),
        ("v(ibias_n)", "vss", "v(ibias_n)"),
    )
    peak = 0.0
    for gate, source, drain in devices:
        peak = max(peak, float(np.max(np.abs(node[gate] - node[source]))),
                   float(np.max(np.abs(node[gate] - node[drain]))))
    return peak


def well_forward(waves):
    """Largest forward bias of a source or drain of M3 and M4 over their well."""
    well = waves["v(vwell)"]
    return max(float(np.max(waves[name] - well)) for name in ("v(xdut.psrc)", "v(ptank_p)", "v(ptank_n)"))


# ---------------------------------------------------------------- grid figures
# Each figure is read from the window of the settle check that is worse for
# its row: the higher fo at the bottom of the band, the lower at the top,
# the smaller swing, the larger current and ratio.
def tank_ratio_max(runs):
    worst = 0.0
    for run in runs:
        if not run.settled.ok or len(run.tank_amplitudes) != len(run.settled.windows):
            return FAIL_HIGH
        for window, tank in zip(run.settled.windows, run.tank_amplitudes):
            if tank <= 0 or window.amplitude <= 0:
                return FAIL_HIGH
            worst = max(worst, tank / window.amplitude, window.amplitude / tank)
    return worst


def power_change_db(runs):
    by_well = {}
    for run in runs:
        if not run.settled.ok:
            return FAIL_HIGH
        by_well.setdefault(round(run.vwell, 3), []).append(run)
    worst = 0.0
    for group in by_well.values():
        largest = max(highest(run, "amplitude") for run in group)
        smallest = min(lowest(run, "amplitude") for run in group)
        worst = max(worst, 20 * math.log10(largest / smallest))
    return worst


def tune_figures(runs):
    if not runs:
        raise WaveformError("no tune runs")
    settled = all(run.settled.ok for run in runs)
    figures = {
        "fmin_ghz":        min(highest(run, "frequency") for run in runs) / 1e9 if settled else FAIL_HIGH,
        "fmax_ghz":        max(lowest(run, "frequency") for run in runs) / 1e9 if settled else FAIL_LOW,
        "core_current_ma": max(max(run.currents) for run in runs) * 1e3 if settled else FAIL_HIGH,
        "swing_min_v":     min(lowest(run, "amplitude") for run in runs) if settled else FAIL_LOW,
        "vgs_peak_v":      max(run.stress for run in runs),
        "tank_ratio_max":  tank_ratio_max(runs),
        "power_change_db": power_change_db(runs),
        "well_forward_v":  max(run.well_forward for run in runs),
    }
    figures["range_mhz"] = (figures["fmax_ghz"] - figures["fmin_ghz"]) * 1e3 if settled else FAIL_LOW
    return figures


def startup_figures(run):
    ok = run.settled.ok and not math.isnan(run.startup)
    return {
        "supply_v":   run.supply,
        "startup_ns": run.startup * 1e9 if ok else FAIL_HIGH,
        "swing_v":    lowest(run, "amplitude") if run.settled.ok else FAIL_LOW,
    }


# ---------------------------------------------------------------- admittance
ADMITTANCE_COLUMNS = ("frequency", "total_real", "total_imaginary", "load_real", "load_imaginary")


def read_admittance(path):
    """Differential voltages of the core and of the inductors alone under 1 A, by frequency."""
    path = Path(path)
    data = read_columns(path, ADMITTANCE_COLUMNS, "admittance", "sweep", "frequency")
    total = data[:, 1] + 1j * data[:, 2]
    load = data[:, 3] + 1j * data[:, 4]
    if np.any(total == 0) or np.any(load == 0):
        raise WaveformError(f"{path}: holds a zero voltage, which has no admittance")
    return {"path": path, "frequency": data[:, 0], "total": total, "load": load}


@dataclass
class Resonance:
    frequency: float
    real: float
    load: float


def resonances(sweep):
    """Every crossing of Im(Y_total) from negative to positive, interpolated between points."""
    frequency = sweep["frequency"]
    total = 1 / sweep["total"]
    load = 1 / sweep["load"]
    imaginary = total.imag
    index = np.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    share = -imaginary[index] / (imaginary[index + 1] - imaginary[index])

    def at(values):
        return values[index] + share * (values[index + 1] - values[index])

    return [Resonance(float(point), float(real), float(inductors))
            for point, real, inductors in zip(at(frequency), at(total.real), at(load.real))]


def admittance_figures(sweep):
    found = resonances(sweep)
    if not found:
        start, stop = sweep["frequency"][0] / 1e9, sweep["frequency"][-1] / 1e9
        raise WaveformError(f"{sweep['path']}: no parallel resonance between {start:.4g} and {stop:.4g} GHz")

    # Y_total is real at a crossing, so the largest |V_total| is where
    # |Re(Y_total)| is least.
    chosen = min(found, key=lambda resonance: abs(resonance.real))
    return {
        "fo_ghz":  chosen.frequency / 1e9,
        "real_ms": chosen.real * 1e3,
        "core_ms": (chosen.real - chosen.load) * 1e3,
    }


# ---------------------------------------------------------------- command
MODES = {"startup": 1, "tune": 2, "admittance": 1, "settle": 2}


def report(figures, notes, stream=None):
    stream = stream or sys.stdout
    for note in notes:
        print(f"* {note}", file=stream)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def verdict(path):
    """Settle check of a paused run, written as the script that its deck sources."""
    path = Path(path)
    waves = read(path)
    settled = settle(waves["time"], waves["v(ntank_p)"] - waves["v(ntank_n)"])
    state = "settled" if settled.ok else settled.reason
    script = path.with_name(path.name + ".verdict")
    script.write_text(f"*ng_script\nlet settled = {int(settled.ok)}\n")
    return f"{path.name} at {waves['time'][-1] * 1e9:.3f} ns: {state}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MODES or len(argv) != MODES[argv[0]]:
        print("usage: python -m dasil.measure startup | tune BLOCK | admittance | settle WAVEFORM", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    notes = []
    try:
        if argv[0] == "settle":
            print(f"* {verdict(argv[1])}")
            return 0
        if argv[0] == "startup":
            run = judged(folder / "startup.txt", "startup")
            state = f"settled at {run.end * 1e9:.3f} ns" if run.settled.ok else run.settled.reason
            notes.append(f"startup: {state}")
            figures = startup_figures(run)
            figures.update(read_operating_point(folder / "startup_op.txt"))
        elif argv[0] == "admittance":
            sweep = read_admittance(folder / "admittance.txt")
            for resonance in resonances(sweep):
                notes.append(f"crossing at {resonance.frequency / 1e9:.4f} GHz, Re(Y_total) "
                             f"{resonance.real * 1e3:.4f} mS, Re(Y_load) {resonance.load * 1e3:.4f} mS")
            figures = admittance_figures(sweep)
        else:
            record = ROOT / "design" / "sized" / f"{argv[1]}.toml"
            block = family.block(os.environ.get("DASIL_FAMILY", record), argv[1])
            paths, runs = tune_runs(folder, block)
            for path, run in zip(paths, runs):
                notes.append(tune_note(path, run))
            figures = tune_figures(runs)
    except (WaveformError, family.FamilyError) as error:
        print(f"dasil.measure: {error}", file=sys.stderr)
        return 1
    report(figures, notes)
    return 0


def tune_runs(folder, block):
    """Waveform files of the control grid in the bench's order, and their runs."""
    paths = [Path(folder) / name for name in grid_files(block)]
    currents = [ibias for _ in block.grid["vwell"] for ibias in block.grid["ibias_p"]]
    return paths, [judged(path, "tune", ibias) for path, ibias in zip(paths, currents)]


def tune_note(path, run):
    """One grid setting: the last window's fo, the smaller swing, and how the run ended."""
    head = f"{path.name}: vwell {run.vwell:.3g} V, ibias_p {run.ibias_p * 1e6:.4g} uA"
    if not run.settled.ok:
        return f"{head}, fo {run.settled.frequency / 1e9:.4f} GHz, {run.settled.reason}"
    return (f"{head}, fo {run.settled.frequency / 1e9:.5f} GHz, swing {lowest(run, 'amplitude'):.4f} V, "
            f"ptank {run.tank_amplitudes[0]:.4f} V, current {max(run.currents) * 1e3:.3f} mA, "
            f"settled at {run.end * 1e9:.3f} ns")


if __name__ == "__main__":
    sys.exit(main())
