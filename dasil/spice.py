# ------------------------------------------------------------------------
# spice.py
# Batch ngspice runs and binary raw files
# ------------------------------------------------------------------------
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
SPICEINIT = Path("libs.tech/ngspice/.spiceinit")

# ngspice exits 0 after many errors that leave a run without data, so the
# log is searched for these as well.
LOG_ERRORS = re.compile(r"^(error|.*\berror\b:|.*\bfatal\b|.*could not find|.*no such vector|"
                        r".*singular matrix|.*timestep too small|.*unknown subckt|.*can't find)",
                        re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    folder: Path
    deck: str
    outputs: tuple


# ---------------------------------------------------------------- kit
def kit_folder():
    """The kit's folder under PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root) / KIT


def pdk_root():
    folder = kit_folder()
    if not folder.is_dir():
        raise SpiceError(f"{folder}: the kit is not installed (set PDK_ROOT)")
    return folder.parent


def spiceinit():
    path = pdk_root() / KIT / SPICEINIT
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's .spiceinit is missing")
    return path.read_text() + "\nset num_threads=1\n"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


# ---------------------------------------------------------------- runs
def run(job):
    """Run one deck in its own folder and return the paths of its outputs."""
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in job.outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder / 'deck.sp'}: ngspice exited {result.returncode}")
    found = LOG_ERRORS.search(log)
    if found:
        raise SpiceError(f"{folder / 'deck.sp'}: ngspice reported '{found.group(0).strip()}'")
    paths = [folder / output for output in job.outputs]
    for path in paths:
        if not path.is_file():
            raise SpiceError(f"{path}: ngspice wrote no output")
    return paths


def run_all(jobs, processes=None):
    """Run every job through one pool that shares the cores, one thread a run."""
    jobs = list(jobs)
    processes = processes or workers()
    if processes == 1 or len(jobs) == 1:
        return [run(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(processes, len(jobs))) as pool:
        return list(pool.map(run, jobs))


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """Every plot of an ngspice binary raw file, as a list of name -> array."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SpiceError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[position:marker].decode("ascii", errors="replace").split("\n")
        fields = {}
        for line in header:
            if ":" in line and not line.startswith("\t"):
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise SpiceError(f"{path}: plot {len(plots) + 1} has an unreadable header") from error
        if "complex" in fields.get("Flags", ""):
            raise SpiceError(f"{path}: plot {len(plots) + 1} is complex, only real plots are read")
        names = [line.split("\t")[2] for line in header if line.startswith("\t") and line.count("\t") >= 3]
        if len(names) != count:
            raise SpiceError(f"{path}: plot {len(plots) + 1} lists {len(names)} of {count} variables")
        start = marker + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise SpiceError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SpiceError(f"{path}: holds no plot")
    return plots


def write_raw(path, plots, title="dasil"):
    """Binary raw file of real plots, as ngspice writes it (used by the tests)."""
    with open(path, "wb") as stream:
        for plot in plots:
            names = list(plot)
            points = len(plot[names[0]])
            header = [f"Title: {title}", "Date: none", "Plotname: DC transfer characteristic",
                      "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
                      "Variables:"]
            header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
            stream.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
            stream.write(np.column_stack([np.asarray(plot[name], dtype="<f8") for name in names]).tobytes())
