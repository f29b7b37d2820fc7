# ------------------------------------------------------------------------
# test_tables.py
# Tests of the gm/ID tables, their reader and lookup
# ------------------------------------------------------------------------
import shutil

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from conftest import ROOT

from dasil import operating, spice, tables

BUILT = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def built():
    if not (BUILT / "manifest.json").is_file():
        raise AssertionError(f"{BUILT}: the tables are not built (run make tables)")
    return BUILT


# ---------------------------------------------------------------- raw sweeps
def sweep_plots(device):
    """Raw plots of one length, shaped as the sweep deck writes them, with made-up values."""
    sign = tables.SIGN[device]
    vgs, vds = tables.vgs_points(), tables.vds_points()
    plots = []
    for vsb in tables.VSB_POINTS[device]:
        plot = {"v(v-sweep)": np.tile(vds, len(vgs)) * sign,
                "v(g)": np.repeat(vgs, len(vds)) * sign,
                "v(d)": np.tile(vds, len(vgs)) * sign,
                "v(b)": np.full(len(vgs) * len(vds), -sign * vsb)}
        for name in tables.SAVED:
            plot[f"@n.xm1.n{device}[{name}]"] = np.linspace(1e-15, 2e-15, len(vgs) * len(vds))
        for name in sorted(set(tables.COMPANION.values())):
            plot[f"@n.xm2.n{device}[{name}]"] = np.linspace(2e-15, 4e-15, len(vgs) * len(vds))
        plots.append(plot)
    return plots


def test_sweep_reads_when_whole(tmp_path):
    path = tmp_path / "sweep.raw"
    spice.write_raw(path, sweep_plots(NMOS))
    values = tables.read_sweep(path, NMOS)
    shape = (len(tables.VSB_POINTS[NMOS]), len(tables.vgs_points()), len(tables.vds_points()))
    assert values[("xm1", "gm")].shape == shape
    assert values[("xm2", "cjs")][0, 0, 0] == pytest.approx(2e-15)


def test_sweep_missing_column(tmp_path):
    plots = sweep_plots(PMOS)
    del plots[3][f"@n.xm1.n{PMOS}[cgdol]"]
    spice.write_raw(tmp_path / "sweep.raw", plots)
    with pytest.raises(tables.TableError, match=r"sweep 4 lacks the column cgdol of xm1"):
        tables.read_sweep(tmp_path / "sweep.raw", PMOS)


def test_sweep_with_nan(tmp_path):
    plots = sweep_plots(NMOS)
    plots[1][f"@n.xm1.n{NMOS}[gm]"][100] = np.nan
    spice.write_raw(tmp_path / "sweep.raw", plots)
    with pytest.raises(tables.TableError, match="gm of xm1 that is not finite"):
        tables.read_sweep(tmp_path / "sweep.raw", NMOS)


def test_sweep_cut_short(tmp_path):
    plots = [{name: values[:-31] for name, values in plot.items()} for plot in sweep_plots(NMOS)]
    spice.write_raw(tmp_path / "sweep.raw", plots)
    with pytest.raises(tables.TableError, match="cut short"):
        tables.read_sweep(tmp_path / "sweep.raw", NMOS)


def test_sweep_missing_vsb_point(tmp_path):
    spice.write_raw(tmp_path / "sweep.raw", sweep_plots(PMOS)[:-1])
    with pytest.raises(tables.TableError, match="10 sweeps where the grid has 11"):
        tables.read_sweep(tmp_path / "sweep.raw", PMOS)


def test_sweep_off_grid(tmp_path):
    plots = sweep_plots(PMOS)
    plots[0]["v(b)"] = -plots[0]["v(b)"]
    spice.write_raw(tmp_path / "sweep.raw", plots)
    with pytest.raises(tables.TableError, match="stated grid"):
        tables.read_sweep(tmp_path / "sweep.raw", PMOS)


def test_raw_file_truncated(tmp_path):
    path = tmp_path / "sweep.raw"
    spice.write_raw(path, sweep_plots(NMOS))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(spice.SpiceError, match="cut short"):
        tables.read_sweep(path, NMOS)


def test_raw_file_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such raw file"):
        tables.read_sweep(tmp_path / "absent.raw", NMOS)


# ---------------------------------------------------------------- table files and names
def test_missing_table_file(tmp_path):
    with pytest.raises(tables.TableError, match="no such table file"):
        tables.load(NMOS, "mos_tt", 27, tmp_path)


def test_garbled_table_file(tmp_path):
    path = tables.table_path(tmp_path, NMOS, "mos_tt", 27)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"MATLAB 5.0 MAT-file, cut short")
    with pytest.raises(tables.TableError, match="cannot read the table"):
        tables.load(NMOS, "mos_tt", 27, tmp_path)


def test_table_lacking_a_quantity(tmp_path):
    source = tables.table_path(built(), NMOS, "mos_tt", 27)
    data = tables.Lookup(str(source))
    table = {name: data[name] for name in tables.AXES + tables.STORED if name != "CGD"}
    path = tables.table_path(tmp_path, NMOS, "mos_tt", 27)
    tables.write_table(path, table)
    with pytest.raises(tables.TableError, match="lacks CGD"):
        tables.load(NMOS, "mos_tt", 27, tmp_path)


def test_corner_that_the_kit_lacks():
    with pytest.raises(tables.TableError, match="nokit"):
        tables.load(NMOS, "nokit", 27)
    with pytest.raises(tables.TableError, match="nokit"):
        tables.deck(NMOS, "nokit", 27, 0.13e-6)


def test_temperature_not_built():
    with pytest.raises(tables.TableError, match="100 C"):
        tables.load(NMOS, "mos_tt", 100)


def test_device_without_table():
    with pytest.raises(tables.TableError, match="nokit_nmos"):
        tables.load("nokit_nmos", "mos_tt", 27)


def test_specification_corner_with_unknown_process(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="mos_nokit"):
        tables.corner_conditions(limits)


def test_specification_without_corners(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(tables.TableError, match="names no corner"):
        tables.corner_conditions(limits)


def test_specification_corners_read():
    assert tables.corner_conditions() == {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 85),
                                          "ff_cold": ("mos_ff", -40)}


def test_unknown_quantity():
    table = tables.load(NMOS, "mos_tt", 27, built())
    with pytest.raises(tables.TableError, match="no quantity GMX"):
        table.at("GMX", 0.13e-6, 0.6, 0.6, 0.0)


# ---------------------------------------------------------------- bounds
# Each case asks 1 mV (or 1 nm) past one edge of the grid.
EDGES = [
    (PMOS, "L", 0.13e-6 - 1e-9, "below"), (PMOS, "L", 1.0e-6 + 1e-9, "above"),
    (PMOS, "VGS", -0.25 - 1e-3, "below"), (PMOS, "VGS", 2.0 + 1e-3, "above"),
    (PMOS, "VDS", -1e-3, "below"), (PMOS, "VDS", 2.0 + 1e-3, "above"),
    (PMOS, "VSB", -0.4 - 1e-3, "below"), (PMOS, "VSB", 0.6 + 1e-3, "above"),
    (NMOS, "VGS", 2.0 + 1e-3, "above"), (NMOS, "VDS", 2.0 + 1e-3, "above"),
    (NMOS, "VSB", -1e-3, "below"), (NMOS, "VSB", 0.6 + 1e-3, "above"),
]


def test_axes_of_the_built_tables():
    nmos, pmos = (tables.load(device, "mos_tt", 27, built()).axes for device in (NMOS, PMOS))
    assert nmos["VSB"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    assert pmos["VSB"][0] == pytest.approx(-0.4) and pmos["VSB"][-1] == pytest.approx(0.6)
    for axes in (nmos, pmos):
        assert axes["VGS"][0] == pytest.approx(-0.25) and axes["VGS"][-1] == pytest.approx(2.0)
        assert axes["VDS"][0] == pytest.approx(0.0) and axes["VDS"][-1] == pytest.approx(2.0)


@pytest.mark.parametrize("device, axis, value, side", EDGES)
def test_lookup_past_the_grid(device, axis, value, side):
    table = tables.load(device, "mos_tt", 27, built())
    point = {"L": 0.13e-6, "VGS": 0.6, "VDS": 0.6, "VSB": 0.0, axis: value}
    with pytest.raises(tables.TableError, match=rf"CGG asked at {axis} = .*{side} the table's"):
        table.at("CGG", **point)
    with pytest.raises(tables.TableError, match=rf"GM_ID asked at {axis}"):
        table.grid("GM_ID", **point)


@pytest.mark.parametrize("device, axis, value", [
    (PMOS, "L", 1.0e-6), (PMOS, "VGS", -0.25), (PMOS, "VGS", 2.0), (PMOS, "VDS", 0.0), (PMOS, "VDS", 2.0),
    (PMOS, "VSB", -0.4), (NMOS, "VSB", 0.0), (NMOS, "VSB", 0.6), (NMOS, "VGS", 2.0),
])
def test_lookup_on_the_grid_edge(device, axis, value):
    table = tables.load(device, "mos_tt", 27, built())
    point = {"L": 0.13e-6, "VGS": 0.6, "VDS": 0.6, "VSB": 0.0, axis: value}
    assert np.isfinite(table.at("CGG", **point))


def test_lookup_along_a_trajectory_one_bad_point():
    table = tables.load(NMOS, "mos_tt", 27, built())
    vgs = np.linspace(0.5, 2.1, 17)
    with pytest.raises(tables.TableError, match="VGS = 2.1"):
        table.at("GM", 0.13e-6, vgs, 2.1 - vgs, 0.0)


def test_pygmid_and_point_lookups_agree():
    table = tables.load(NMOS, "mos_tt", 27, built())
    vgs = np.array([0.4, 0.6, 0.85])
    outer = table.grid("GM_ID", L=0.18e-6, VGS=vgs, VDS=0.6, VSB=0.0)
    along = table.at("GM_ID", 0.18e-6, vgs, 0.6, 0.0)
    assert np.allclose(outer, along, rtol=1e-6)


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("length", [0.13e-6, 0.45e-6, 1.0e-6])
def test_length_slice_against_the_grid_interpolator(device, length):
    # Off-grid points of every other axis, and both edges of VGS and VSB
    table = tables.load(device, "mos_ss", 85, built())
    rng = np.random.default_rng(3)
    axes = table.axes
    count = 40
    vgs = rng.uniform(axes["VGS"][0], axes["VGS"][-1], count)
    vds = rng.uniform(axes["VDS"][0], axes["VDS"][-1], count)
    vsb = rng.uniform(axes["VSB"][0], axes["VSB"][-1], count)
    vgs[:2] = axes["VGS"][[0, -1]]
    vsb[2:4] = axes["VSB"][[0, -1]]
    grid = RegularGridInterpolator(tuple(axes[name] for name in tables.AXES),
                                   np.stack([table.values(name) for name in ("ID", "GM", "CGG")], axis=-1))
    expected = grid(np.stack([np.full(count, length), vgs, vds, vsb], axis=-1))
    found = table.many(("ID", "GM", "CGG"), length, vgs, vds, vsb)
    for index, name in enumerate(("ID", "GM", "CGG")):
        assert np.allclose(found[name], expected[:, index], rtol=1e-9, atol=0.0)
    single = table.at("GM", length, vgs, vds, vsb)
    assert np.allclose(single, expected[:, 1], rtol=1e-9, atol=0.0)


def test_length_between_the_grid_lengths():
    # 0.15 um lies between two lengths and is read on the whole grid
    table = tables.load(NMOS, "mos_tt", 27, built())
    low = table.at("ID", 0.13e-6, 0.6, 0.6, 0.0)
    high = table.at("ID", 0.18e-6, 0.6, 0.6, 0.0)
    middle = table.at("ID", 0.15e-6, 0.6, 0.6, 0.0)
    assert middle == pytest.approx(low + 0.4 * (high - low), rel=1e-9)


def test_mixed_lengths_along_one_lookup():
    table = tables.load(PMOS, "mos_tt", 27, built())
    both = table.at("ID", np.array([0.13e-6, 0.45e-6]), 0.6, 0.6, 0.0)
    assert both[0] == pytest.approx(table.at("ID", 0.13e-6, 0.6, 0.6, 0.0), rel=1e-12)
    assert both[1] == pytest.approx(table.at("ID", 0.45e-6, 0.6, 0.6, 0.0), rel=1e-12)


def test_table_holds_its_reference_device():
    table = tables.load(NMOS, "mos_tt", 27, built())
    assert float(table.lookup["WFING"]) == tables.REFERENCE_FINGER_WIDTH
    assert int(table.lookup["NFING"]) == tables.REFERENCE_FINGERS
    assert float(table.lookup["TEMP"]) == pytest.approx(300.15)


# ---------------------------------------------------------------- fingers
@pytest.mark.parametrize("fingers", [1, 3, 0, 2.0, True])
def test_fingers_refused(fingers):
    with pytest.raises(tables.TableError, match="fingers"):
        tables.finger_share(fingers)


def test_finger_share_at_reference_and_companion():
    assert tables.finger_share(2) == 0
    assert tables.finger_share(4) == pytest.approx(1)
    assert tables.finger_share(60) == pytest.approx(2 * (1 - 2 / 60))


def test_companion_lookup_gives_its_own_parts():
    table = tables.load(PMOS, "mos_tt", 27, built())
    point = (0.13e-6, 0.6, 0.6, 0.0)
    assert table.at("OVD", *point, fingers=4) == pytest.approx(table.at("OVD4", *point), rel=1e-6)
    assert table.at("CJS", *point, fingers=4) == pytest.approx(table.at("CJS4", *point), rel=1e-6)
    assert table.at("GM", *point, fingers=60) == table.at("GM", *point)


FINGER_DECK = """* {device} of {fingers} fingers at one point
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 {vg}
vd d 0 {vd}
vb b 0 {vb}
xm1 d g 0 b {device} w={width}u l=0.13u ng={fingers}
.control
op
let w   = {width}e-6
let cgg = (@n.xm1.n{device}[cgg] + @n.xm1.n{device}[cgsol] + @n.xm1.n{device}[cgdol]) / w
let cdb = (@n.xm1.n{device}[cdb] + @n.xm1.n{device}[cjd]) / w
let csb = (@n.xm1.n{device}[csb] + @n.xm1.n{device}[cjs]) / w
let id  = abs(@n.xm1.n{device}[ids]) / w
echo "cgg = $&cgg"
echo "cdb = $&cdb"
echo "csb = $&csb"
echo "id = $&id"
.endc
.end
"""


def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].strip() in ("cgg", "cdb", "csb", "id"):
            values[parts[0].strip()] = float(parts[1])
    return values


def test_sixty_fingers_against_the_table(tmp_path):
    # First-cut M3 (240 um, 60 fingers of 4 um) at its DC point at tt, where
    # the source sits 0.2006 V above the well.
    vsg, vsb = 0.4981, -0.2006
    deck = FINGER_DECK.format(device=PMOS, fingers=60, width=240, vg=-vsg, vd=-vsg, vb=vsb)
    spice.run(spice.Job(tmp_path, deck, ("deck.out",)))
    simulated = printed(tmp_path / "deck.out")
    assert set(simulated) == {"cgg", "cdb", "csb", "id"}
    table = tables.load(PMOS, "mos_tt", 27, built())
    for name in ("cgg", "cdb", "csb", "id"):
        predicted = table.at(name.upper(), 0.13e-6, vsg, vsg, vsb, fingers=60)
        assert predicted == pytest.approx(simulated[name], rel=0.02), name

    # Without the finger terms the gate and source capacitances would miss by far more
    assert table.at("CGG", 0.13e-6, vsg, vsg, vsb) > 1.05 * simulated["cgg"]
    assert table.at("CSB", 0.13e-6, vsg, vsg, vsb) > 1.5 * simulated["csb"]


def test_finger_width_moves_the_current(tmp_path):
    # First-cut M1 has fingers of 2.5 um, where the table's are 2 um. The
    # narrow-width effect leaves the table's current about 2% low there.
    vgs = 0.9978
    deck = FINGER_DECK.format(device=NMOS, fingers=2, width=5, vg=vgs, vd=vgs, vb=0)
    spice.run(spice.Job(tmp_path, deck, ("deck.out",)))
    simulated = printed(tmp_path / "deck.out")
    table = tables.load(NMOS, "mos_tt", 27, built())
    assert table.at("ID", 0.13e-6, vgs, vgs, 0.0) == pytest.approx(simulated["id"], rel=0.03)
    assert table.at("CGG", 0.13e-6, vgs, vgs, 0.0) == pytest.approx(simulated["cgg"], rel=0.01)


# ---------------------------------------------------------------- build
def test_build_one_corner(tmp_path):
    written = tables.build(tmp_path, processes=2, devices=(NMOS,), corners=("mos_ss",), temperatures=(85,))
    assert written == [tables.table_path(tmp_path, NMOS, "mos_ss", 85), tmp_path / "cap_cmim.json"]
    assert (tmp_path / "manifest.json").is_file()
    table = tables.load(NMOS, "mos_ss", 85, tmp_path)
    reference = tables.load(NMOS, "mos_ss", 85, built())
    assert table.at("GM", 0.25e-6, 0.7, 0.8, 0.0) == pytest.approx(reference.at("GM", 0.25e-6, 0.7, 0.8, 0.0),
                                                                   rel=1e-6)
    assert not list((tmp_path / "runs").rglob("sweep.raw"))


def test_build_stops_on_a_failed_run(tmp_path, monkeypatch):
    def broken(device, corner, temperature, length):
        return "* broken deck\nxm1 d g 0 b nokit_device w=1u l=1u\n.end\n"

    monkeypatch.setattr(tables, "deck", broken)
    with pytest.raises(spice.SpiceError):
        tables.build(tmp_path, processes=1, devices=(NMOS,), corners=("mos_tt",), temperatures=(27,))
    assert not (tmp_path / "manifest.json").exists()


# ---------------------------------------------------------------- corner check
# Negative conductance (gm - gds)/2 of each pair and DC supply current at
# the weakest setting, from an op run of the first-cut netlist with the
# bench's inductors and references at each corner's MOS, MIM and
# temperature. The tables must give each within 3%.
FIRST_CUT = ROOT / "tests" / "cases" / "first_cut.toml"
CORNER_TOLERANCE = 0.03
OP_CORNERS = {"tt": ("mos_tt", 27, "cap_typ"), "ss_hot": ("mos_ss", 85, "cap_wcs"),
              "ff_cold": ("mos_ff", -40, "cap_bcs")}
PRINTED_OP = ("xm1_gm", "xm1_gds", "xm3_gm", "xm3_gds", "supply")


def first_cut_block():
    from dasil import family
    return family.block(FIRST_CUT, "coupled_vco_8g7")


def op_deck(block, corner):
    from dasil import netlist
    mos, temperature, cap = OP_CORNERS[corner]
    load = netlist.environment().get_template("bench_load.sp.j2").render(block=block, si=netlist.si, kick=None)
    lines = [f"* {block.name} first cut DC point at {corner}",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerCAP.lib {cap}",
             f".include {ROOT / 'models' / 'lumped_inductor.sp'}", f".temp {temperature}",
             f".param vdd = {block.supply}", f".param vwell_v = {block.weakest['vwell']}",
             f".param ibias_p_a = {block.weakest['ibias_p']}", netlist.core(block), load, ".control", "op"]
    for device, kind in (("xm1", "nmos"), ("xm3", "pmos")):
        for name in ("gm", "gds"):
            lines.append(f"let {device}_{name} = @n.xdut.{device}.nsg13_lv_{kind}[{name}]")
    lines += ["let supply = -i(vdd)", f"print {' '.join(PRINTED_OP)} > op.txt", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def simulated_first_cut(tmp_path_factory):
    block = first_cut_block()
    folder = tmp_path_factory.mktemp("first_cut_op")
    jobs = [spice.Job(folder / corner, op_deck(block, corner), ("op.txt",)) for corner in OP_CORNERS]
    figures = {}
    for corner, (path,) in zip(OP_CORNERS, spice.run_all(jobs, processes=1)):
        values = {}
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" = ")
            values[name.strip()] = float(value)
        assert set(values) == set(PRINTED_OP), path.read_text()
        figures[corner] = {"nmos": (values["xm1_gm"] - values["xm1_gds"]) / 2,
                           "pmos": (values["xm3_gm"] - values["xm3_gds"]) / 2, "current": values["supply"]}
    return figures


def first_cut_figures(limits=tables.LIMITS):
    block = first_cut_block()
    figures = {}
    for corner in OP_CORNERS:
        point = operating.coupled_point(block, corner, block.weakest["vwell"], block.weakest["ibias_p"],
                                        built(), limits)
        figures[corner] = {"nmos": point.nmos.negative_conductance, "pmos": point.pmos.negative_conductance,
                           "current": point.supply_current}
    return figures


def misses(figures, simulated):
    return [(corner, name, value, simulated[corner][name])
            for corner, values in figures.items() for name, value in values.items()
            if abs(value / simulated[corner][name] - 1) > CORNER_TOLERANCE]


def test_first_cut_dc_point_from_the_tables(simulated_first_cut):
    assert misses(first_cut_figures(), simulated_first_cut) == []


def swapped_limits(tmp_path, edit):
    text = tables.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(edit(text))
    return path


def test_swapped_temperature_is_caught(tmp_path, simulated_first_cut):
    path = swapped_limits(tmp_path, lambda text: text.replace("temp    = 85", "temp    = -40"))
    assert tables.corner_conditions(path)["ss_hot"] == ("mos_ss", -40)
    found = misses(first_cut_figures(path), simulated_first_cut)
    assert any(corner == "ss_hot" for corner, *_ in found)


def test_swapped_corner_is_caught(tmp_path, simulated_first_cut):
    def swap(text):
        return text.replace('process = "ss"', 'process = "xx"').replace(
            'process = "ff"', 'process = "ss"').replace('process = "xx"', 'process = "ff"')

    path = swapped_limits(tmp_path, swap)
    found = {corner for corner, *_ in misses(first_cut_figures(path), simulated_first_cut)}
    assert found == {"ss_hot", "ff_cold"}


def test_dc_point_current_balances():
    block = first_cut_block()
    point = operating.coupled_point(block, "tt", 0.3, 175e-6, built())
    choke = block.dc_resistance * block.choke_inductor
    assert block.supply - point.ntank == pytest.approx(point.nmos.current * choke, rel=1e-6)
    assert point.ptank == pytest.approx(point.pmos.current * choke, rel=1e-6)
    assert point.tail_current == pytest.approx(2 * point.pmos.current, rel=1e-6)
    assert point.ntail_current == pytest.approx(2 * point.nmos.current, rel=1e-6)
    assert point.supply_current == pytest.approx(2 * point.nmos.current + 2 * point.pmos.current + 175e-6 + 125e-6,
                                                 rel=1e-6)


def test_dc_point_nsrc_inside_the_nmos_tables():
    # The NMOS tail lifts nsrc about 0.14 V at tt, inside the 0 to 0.6 V of VSB
    point = operating.coupled_point(first_cut_block(), "tt", 0.3, 175e-6, built())
    assert 0.05 < point.nsrc < 0.3


def test_dc_point_past_the_well_range():
    # At vwell 0 V the pair's source would sit about 0.5 V above its well,
    # past the 0.4 V of forward bias that the PMOS table holds.
    with pytest.raises(operating.OperatingError, match="psrc"):
        operating.coupled_point(first_cut_block(), "tt", 0.0, 175e-6, built())


@pytest.mark.parametrize("current", [0.0, -10e-6])
def test_dc_point_without_a_reference_current(current):
    with pytest.raises(operating.OperatingError, match="must be positive"):
        operating.coupled_point(first_cut_block(), "tt", 0.3, current, built())


@pytest.mark.parametrize("where", ["VGS", "VSB"])
def test_lookup_at_a_point_that_is_not_finite(where):
    table = tables.load(NMOS, "mos_tt", 27, built())
    voltages = {"VGS": np.array([0.5, 0.6]), "VSB": np.array([0.0, 0.1])}
    voltages[where][1] = np.nan
    with pytest.raises(tables.TableError, match=f"{where} = .*not finite"):
        table.many(("ID", "GM"), 0.13e-6, voltages["VGS"], 0.6, voltages["VSB"])


def test_uneven_axis_falls_back_to_the_grid_interpolator():
    table = tables.load(NMOS, "mos_tt", 27, built())
    expected = table.at("ID", 0.13e-6, 0.61, 0.63, 0.05)
    table.even = False
    assert table.at("ID", 0.13e-6, 0.61, 0.63, 0.05) == pytest.approx(expected, rel=1e-9)
