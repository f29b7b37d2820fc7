# ------------------------------------------------------------------------
# charts.py
# gm/ID charts and summary of the built tables
# ------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from dasil import tables

# ---------------------------------------------------------------- conditions
# One figure per device and corner, with three panels side by side:
# gm/ID against ID/W, fT against gm/ID and CGG/W against gm/ID.
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss_hot", "ff_cold")

# Bias of every curve and of the summary. The PMOS axes are magnitudes, so
# these read as VSD and V(well) - V(source) there. Capacitances are those of
# the tables' reference device of 2 fingers of 2 um.
VDS         = 0.6       # V
VSB         = 0.0       # V
SUMMARY_VGS = 0.6       # V

# Points below this drain current per width are dropped from the weak
# inversion end, so the log axes stay finite and clear of leakage.
ID_FLOOR = 1e-3         # A/m, 1 nA/um

# ---------------------------------------------------------------- units
UA_PER_UM = 1.0         # from A/m
FF_PER_UM = 1e9         # from F/m
GHZ       = 1e-9        # from Hz
UM        = 1e6         # from m

SUMMARY_FIELDS = ("device", "corner", "mos_corner", "temperature_C", "L_um", "VGS_V", "VDS_V",
                  "VSB_V", "gm_id_per_V", "id_w_uA_per_um", "ft_GHz", "cgg_w_fF_per_um")


# ---------------------------------------------------------------- curves
def kept(current):
    """Mask of the points at or above ID_FLOOR."""
    current = np.asarray(current, dtype=float)
    if not np.all(np.isfinite(current)):
        raise tables.TableError("a drain current of the curve is not finite")
    mask = current >= ID_FLOOR
    if mask.sum() < 2:
        raise tables.TableError(f"fewer than two points of the curve reach the floor of "
                                f"{ID_FLOOR * UA_PER_UM * 1e3:g} nA/um")
    return mask


def figures(current, transconductance, capacitance):
    """gm/ID (1/V), ID/W (uA/um), fT (GHz) and CGG/W (fF/um) from per-width SI values."""
    current, transconductance, capacitance = (np.asarray(value, dtype=float)
                                              for value in (current, transconductance, capacitance))
    if np.any(current <= 0) or np.any(capacitance <= 0):
        raise tables.TableError("ID or CGG is not positive where a figure is taken")
    return {
        "gm_id": transconductance / current,
        "id_w":  current * UA_PER_UM,
        "ft":    transconductance / (2 * math.pi * capacitance) * GHZ,
        "cgg_w": capacitance * FF_PER_UM,
    }


def curves(table):
    """Clipped curves over the VGS grid, one per length of the table."""
    lengths, vgs = table.axes["L"], table.axes["VGS"]
    arrays = {name: np.atleast_2d(table.grid(name, L=lengths, VGS=vgs, VDS=VDS, VSB=VSB))
              for name in ("ID", "GM", "CGG")}
    result = {}
    for index, length in enumerate(lengths):
        try:
            mask = kept(arrays["ID"][index])
        except tables.TableError as error:
            raise tables.TableError(f"{table} at L = {length * UM:g} um: {error}") from error
        values = figures(arrays["ID"][index][mask], arrays["GM"][index][mask], arrays["CGG"][index][mask])
        values["vgs"] = vgs[mask]
        result[float(length)] = values
    return result


def operating_point(table, length):
    current, transconductance, capacitance = (table.at(name, length, SUMMARY_VGS, VDS, VSB)
                                              for name in ("ID", "GM", "CGG"))
    return {name: float(value) for name, value in figures(current, transconductance, capacitance).items()}


# ---------------------------------------------------------------- drawing
def plot(table, corner, lines, path):
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(16, 5), layout="constrained")
    for length, values in lines.items():
        label = f"{length * UM:.2f} um"
        left.plot(values["id_w"], values["gm_id"], label=label)
        middle.plot(values["gm_id"], values["ft"], label=label)
        right.plot(values["gm_id"], values["cgg_w"], label=label)

    left.set_xscale("log")
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    middle.set_yscale("log")
    middle.set_xlabel("gm/ID (1/V)")
    middle.set_ylabel("fT (GHz)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("CGG/W (fF/um)")
    for axis in (left, middle, right):
        axis.grid(True, which="both", alpha=0.3)

    handles, labels = left.get_legend_handles_labels()
    figure.legend(handles, labels, title="L", loc="outside right center")
    figure.suptitle(f"{table.device}, corner {corner} ({table.corner}, {table.temperature} C), "
                    f"|VDS| = {VDS:g} V, VSB = {VSB:g} V, ID/W from {ID_FLOOR * 1e3:g} nA/um")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# ---------------------------------------------------------------- summary
def summary_rows(table, corner):
    for length in table.axes["L"]:
        point = operating_point(table, length)
        yield {
            "device": table.device, "corner": corner, "mos_corner": table.corner,
            "temperature_C": table.temperature, "L_um": f"{length * UM:g}",
            "VGS_V": f"{SUMMARY_VGS:g}", "VDS_V": f"{VDS:g}", "VSB_V": f"{VSB:g}",
            "gm_id_per_V": f"{point['gm_id']:.6g}", "id_w_uA_per_um": f"{point['id_w']:.6g}",
            "ft_GHz": f"{point['ft']:.6g}", "cgg_w_fF_per_um": f"{point['cgg_w']:.6g}",
        }


# ---------------------------------------------------------------- entry
def write(folder="build/tables", limits=tables.LIMITS):
    """Write the charts and summary.csv into FOLDER/charts and return their paths."""
    folder = Path(folder)
    if not folder.is_dir():
        raise tables.TableError(f"{folder}: no table folder (run make tables)")
    output = folder / "charts"

    # every lookup before the first file
    prepared, rows = [], []
    for device in DEVICES:
        for corner in CORNERS:
            table = tables.for_corner(device, corner, folder, limits)
            prepared.append((device, corner, table, curves(table)))
            rows.extend(summary_rows(table, corner))

    written = [plot(table, corner, lines, output / f"{device}_{corner}.png")
               for device, corner, table, lines in prepared]

    summary = output / "summary.csv"
    with summary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SUMMARY_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    written.append(summary)
    return written
