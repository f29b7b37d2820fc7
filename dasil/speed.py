# ------------------------------------------------------------------------
# speed.py
# Time of one sizer evaluation, before and after
# ------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from dasil import family, sizer

ROOT  = Path(__file__).resolve().parent.parent
BLOCK = "coupled_vco_8g7"
LINE  = re.compile(r"^evaluation (\w+) (\S+)$")

# Each tree times its evaluations in a process of its own, so the tables
# and the code of one never serve the other. The first evaluation reads the
# tables and is not counted.
TIMER = r"""
import json, statistics, sys, time
from dasil import sizer
arguments = json.loads(sys.argv[1])
spec = sizer.read_spec(arguments["family"], arguments["block"])
folder = arguments["tables"]
vector = arguments["vector"]
sizer.check_tables(spec, folder)
batched = hasattr(sizer, "assess_many")

def once(count):
    start = time.process_time()
    if batched:
        sizer.objective([vector] * count, spec, folder)
    else:
        for _ in range(count):
            sizer.objective(vector, spec, folder)
    return (time.process_time() - start) / count

once(1)
print(f"evaluation single {statistics.median(once(1) for _ in range(arguments['repeat'])):.6g}")
if batched:
    print(f"evaluation batch {statistics.median(once(arguments['batch']) for _ in range(arguments['repeat'])):.6g}")
"""


class SpeedError(RuntimeError):
    pass


def record_vector(spec, block):
    """The search vector whose block is the record's, on the sizer's own variables."""
    names, _, _ = sizer.variables(spec)
    transistors = block.transistors
    lengths = sizer.allowed_lengths(*spec.ranges["pmos_length"]) if "pmos_length" in spec.ranges else []
    value = {
        "nmos_width": transistors["M1"].w,
        "pmos_width": transistors["M3"].w,
        "pmos_length": lengths.index(transistors["M3"].l) if transistors["M3"].l in lengths else None,
        "pmos_finger": transistors["M3"].w / transistors["M3"].ng,
        "tail_width": transistors["M5"].w,
        "ntail_width": transistors["M7"].w,
        "choke_inductor": block.choke_inductor,
        "ibias_p_low": block.controls["ibias_p"][0],
        "ibias_p_high": block.controls["ibias_p"][-1],
        "ibias_n": block.ibias_n,
        "vwell_low": block.controls["vwell"][0],
        "vwell_high": block.controls["vwell"][-1],
    }
    missing = [name for name in names if value.get(name) is None]
    if missing:
        raise SpeedError(f"the record gives no value of {', '.join(missing)}")
    return [float(value[name]) for name in names]


def unpack(revision, folder):
    """The project's files at a revision, in folder."""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "--format=tar", revision], capture_output=True)
    if archive.returncode != 0:
        raise SpeedError(f"git archive {revision}: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    return Path(folder)


def parse(text, where):
    """Seconds of CPU per evaluation that the timer printed: label to seconds."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            raise SpeedError(f"{where}: cannot read the line '{line}'")
        try:
            seconds = float(match.group(2))
        except ValueError as error:
            raise SpeedError(f"{where}: '{match.group(2)}' is not a time") from error
        if not seconds > 0:
            raise SpeedError(f"{where}: {seconds} s is not a time of one evaluation")
        found[match.group(1)] = seconds
    if "single" not in found:
        raise SpeedError(f"{where}: the timer printed no single evaluation")
    return found


def time_tree(tree, arguments):
    """Times of one tree's evaluations, run with the tree first on the path."""
    environment = dict(os.environ, PYTHONPATH=str(tree))
    result = subprocess.run([sys.executable, "-c", TIMER, json.dumps(arguments)], cwd=tree, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SpeedError(f"{tree}: the timer exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return parse(result.stdout.strip(), tree)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dasil.speed")
    parser.add_argument("--before", required=True, help="revision of the project to time against the work tree")
    parser.add_argument("--record", default=f"design/sized/{BLOCK}.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--batch", type=int, default=36, help="sizings in one call, as a process of the search has")
    arguments = parser.parse_args(argv)

    try:
        spec = sizer.read_spec(ROOT / "design" / "family.toml", BLOCK)
        vector = record_vector(spec, family.block(ROOT / arguments.record, BLOCK))
        timer = {"family": "design/family.toml", "block": BLOCK, "tables": str(Path(arguments.tables).resolve()),
                 "vector": vector, "repeat": arguments.repeat, "batch": arguments.batch}
        with tempfile.TemporaryDirectory() as scratch:
            before = time_tree(unpack(arguments.before, scratch), timer)
        after = time_tree(ROOT, timer)
    except (SpeedError, sizer.SizerError, family.FamilyError, subprocess.CalledProcessError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1

    cores = len(os.sched_getaffinity(0))
    print(f"machine: {os.cpu_count()} cores, this run on {cores}")
    print(f"one evaluation of the record's sizing, CPU seconds, median of {arguments.repeat}:")
    print(f"  before ({arguments.before}): {before['single']:.3f} s")
    print(f"  after, alone:          {after['single']:.3f} s, {before['single'] / after['single']:.1f} times less")
    if "batch" in after:
        print(f"  after, in a batch of {arguments.batch}: {after['batch']:.3f} s each, "
              f"{before['single'] / after['batch']:.1f} times less")
    return 0


if __name__ == "__main__":
    sys.exit(main())
