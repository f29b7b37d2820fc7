# ------------------------------------------------------------------------
# test_wiring.py
# Series resistance and wiring capacitance of the extracted core
# ------------------------------------------------------------------------
import json
import math
import shutil
import subprocess
import sys

import pytest
from conftest import ROOT, tool_environment

from dasil import wiring

CORE = ROOT / "tests" / "cases" / "wiring_core.spice"
EXACT = 1e-9


def resistance(resistors, terminal, reference):
    return wiring.series_resistance(resistors, terminal, reference)


# ---------------------------------------------------------------- hand networks
def test_single_resistor():
    assert resistance([("a", "g", 7.0)], ["a"], ["g"]) == pytest.approx(7.0, rel=EXACT)


def test_two_in_series():
    assert resistance([("a", "m", 3.0), ("m", "g", 4.5)], ["a"], ["g"]) == pytest.approx(3.0 + 4.5, rel=EXACT)


def test_two_in_parallel():
    network = [("a", "g", 3.0), ("g", "a", 6.0)]
    assert resistance(network, ["a"], ["g"]) == pytest.approx(3.0 * 6.0 / (3.0 + 6.0), rel=EXACT)


def test_two_fingers_on_two_nodes_share_one_resistor():
    network = [("f1", "j", 4.0), ("f2", "j", 10.0), ("j", "g", 2.0)]
    assert resistance(network, ["f1", "f2"], ["g"]) == pytest.approx(2.0 + (4.0 + 10.0) / 4, rel=EXACT)


def test_node_listed_twice_draws_two_shares():
    network = [("f1", "j", 4.0), ("f2", "j", 10.0), ("j", "g", 2.0)]
    expected = 2.0 + (2 / 3) ** 2 * 4.0 + (1 / 3) ** 2 * 10.0
    assert resistance(network, ["f1", "f1", "f2"], ["g"]) == pytest.approx(expected, rel=EXACT)


def test_unbalanced_bridge():
    network = [("t", "x", 1.0), ("t", "y", 2.0), ("x", "g", 3.0), ("y", "g", 4.0), ("x", "y", 5.0)]
    total = 1.0 + 2.0 + 5.0
    star_t, star_x, star_y = 1.0 * 2.0 / total, 1.0 * 5.0 / total, 2.0 * 5.0 / total
    expected = star_t + (star_x + 3.0) * (star_y + 4.0) / (star_x + 3.0 + star_y + 4.0)
    assert resistance(network, ["t"], ["g"]) == pytest.approx(expected, rel=EXACT)


def test_reference_of_two_nodes():
    network = [("t", "m", 1.5), ("m", "g1", 3.0), ("m", "g2", 6.0)]
    assert resistance(network, ["t"], ["g1", "g2"]) == pytest.approx(1.5 + 3.0 * 6.0 / (3.0 + 6.0), rel=EXACT)


def test_finger_on_the_reference_adds_nothing():
    network = [("f1", "g", 4.0)]
    assert resistance(network, ["f1", "g"], ["g"]) == pytest.approx((1 / 2) ** 2 * 4.0, rel=EXACT)


@pytest.mark.parametrize("terminal, reference, match", [
    ([], ["g"], "empty terminal"),
    (["a"], [], "empty terminal"),
    (["a", "z"], ["g"], "z has no wiring path"),
])
def test_bad_terminal_or_reference_fails(terminal, reference, match):
    with pytest.raises(wiring.WiringError, match=match):
        resistance([("a", "g", 1.0)], terminal, reference)


def test_island_without_terminal_is_ignored():
    network = [("a", "g", 2.0), ("x", "y", 3.0)]
    assert resistance(network, ["a"], ["g"]) == pytest.approx(2.0, rel=EXACT)


# ---------------------------------------------------------------- ngspice
NETWORK = [("a", "x", 1.5), ("b", "x", 2.5), ("a", "b", 6.0), ("x", "y", 1.0), ("x", "z", 2.0),
           ("y", "z", 3.0), ("y", "g1", 4.0), ("z", "g2", 5.0)]
FINGERS = ["a", "a", "b"]
REFERENCE = ["g1", "g2"]


def test_ngspice_agrees_on_a_network(tmp_path):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    share = 1 / len(FINGERS)
    lines = ["* wiring network"]
    lines += [f"r{number} {a} {b} {ohms}" for number, (a, b, ohms) in enumerate(NETWORK)]
    lines += [f"i{number} 0 {node} dc {share!r}" for number, node in enumerate(FINGERS)]
    lines += [f"v{node} {node} 0 dc 0" for node in REFERENCE]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v({node})" for node in sorted(set(FINGERS))]
    lines += [".endc", ".end"]
    deck = tmp_path / "wiring_network.spice"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=tool_environment(),
                            capture_output=True, text=True, timeout=60)

    volts = {}
    for line in result.stdout.splitlines():
        name, equals, rest = line.partition("=")
        if equals and name.strip().startswith("v("):
            volts[name.strip()[2:-1]] = float(rest.split()[0])
    if set(volts) != set(FINGERS):
        raise AssertionError(f"ngspice printed {sorted(volts)}:\n{result.stdout}\n{result.stderr}")
    simulated = sum(share * volts[node] for node in FINGERS)
    assert resistance(NETWORK, FINGERS, REFERENCE) == pytest.approx(simulated, rel=0.02)


# ---------------------------------------------------------------- extracted core
@pytest.fixture(scope="module")
def figures():
    return wiring.measure(CORE)


@pytest.mark.parametrize("terminal, expected", [
    ("M1.D", 2 + (4 + 8) / 4),
    ("M2.D", 6),
    ("M1.S", 2 + 1),
    ("M2.S", 4 + 1),
    ("M3.D", 4),
    ("M3.S", 3 * 6 / (3 + 6)),
    ("M4.G", 1),
    ("M5.S", (1 + 3) / 4),
    ("M7.S", 0.5),
    ("C3.PLUS", 1 + 5),
    ("C3.MINUS", 0.5),
    ("M7.D", 1 + 2 * 4 / (2 + 4)),
    ("M5.D", 0.5 ** 2 * 3 + 0.5 ** 2 * 6),
    ("nsrc.pair", (2 + 4) / 2),
    ("psrc.pair", 0),
])
def test_core_terminal_resistance(figures, terminal, expected):
    assert figures["resistance"][terminal] == pytest.approx(expected, rel=EXACT)


def test_core_measures_every_terminal(figures):
    assert set(figures["resistance"]) == set(wiring.TERMINALS) | set(wiring.PAIR_SOURCES)
    assert figures["cell"] == "coupled_vco_8g7"


@pytest.mark.parametrize("net, expected", [
    ("ntank_p", 2e-15 + 1e-15),
    ("ntank_n", 1e-15 + 3e-15),
    ("ptank_p", 4e-15 + 1.5e-15),
    ("ptank_n", 3e-15 + 5e-16 + 1.5e-15),
])
def test_core_tank_capacitance(figures, net, expected):
    assert figures["capacitance"][net] == pytest.approx(expected, rel=EXACT)


# ---------------------------------------------------------------- failures
def edited(tmp_path, old, new):
    text = CORE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


FAULTS = [
    ("no_subckt", ".subckt coupled_vco_8g7 vdd vss ntank_p ntank_n ptank_p ptank_n vwell ibias_p ibias_n\n", "",
     "outside the subcircuit"),
    ("no_ends", ".ends coupled_vco_8g7\n", "", "no complete .subckt"),
    ("after_ends", ".ends coupled_vco_8g7\n", ".ends coupled_vco_8g7\nRw24 vss vss__s1 1\n", "outside the subcircuit"),
    ("garbled_r", "Rw0 ntank_p ntank_p__j 2\n", "Rw0 ntank_p ntank_p__j 12ohmz\n", "not a number"),
    ("three_fields", "Rw0 ntank_p ntank_p__j 2\n", "Rw0 ntank_p ntank_p__j\n", "NODE NODE VALUE"),
    ("negative_r", "Rw0 ntank_p ntank_p__j 2\n", "Rw0 ntank_p ntank_p__j -2\n", "not a positive value"),
    ("zero_r", "Rw0 ntank_p ntank_p__j 2\n", "Rw0 ntank_p ntank_p__j 0\n", "not a positive value"),
    ("negative_c", "vwell__b 5e-16", "vwell__b -5e-16", "not a positive value"),
    ("unread_line", "Rw23 vss vss__s1 0.5\n", "Rw23 vss vss__s1 0.5\nL1 vss vss__s1 1n\n", "unread line"),
    ("garbled_w", "cap_cmim l=20u w=20u\nX12", "cap_cmim l=20u w=20uu\nX12", "not a number"),
    ("no_w", "cap_cmim l=10u w=10u", "cap_cmim l=10u", "without model, w or l"),
    ("unknown_model", "vss__s1 vss__b sg13_lv_nmos", "vss__s1 vss__b sg13_hv_nmos", "not a core device"),
    ("gate_on_vdd", "X9 nsrc__d7 ibias_n__g", "X9 nsrc__d7 vdd__g", "matches 0 devices"),
    ("two_nets", "Rw23 vss vss__s1 0.5", "Rw23 vss vdd__s1 0.5", "of two nets"),
    ("no_path", "Rw23 vss vss__s1 0.5\n", "", "vss__s1 has no wiring path"),
    ("no_port", "coupled_vco_8g7 vdd vss ntank_p", "coupled_vco_8g7 vdd ntank_p", "vss is not a port"),
    ("no_common_node", "X9 nsrc__d7", "* nsrc__d7", "holds no M7"),
    ("no_tank_c", "Cw0 ntank_p__j vss 2e-15\nCw1 ntank_p__a1 ntank_n__a1 1e-15\n", "",
     r"no wiring capacitance on \['ntank_p'\]"),
]


@pytest.mark.parametrize("old, new, match", [pytest.param(*fault[1:], id=fault[0]) for fault in FAULTS])
def test_edited_core_fails(tmp_path, old, new, match):
    with pytest.raises(wiring.WiringError, match=match):
        wiring.measure(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    pytest.param("Rw23 vss vss__s1 0.5", "Rw23 vss vss__s1 1e-9", id="tiny_r"),
    pytest.param("vwell__b 5e-16", "vwell__b 0", id="zero_c"),
    pytest.param("X13 ntank_p__c3", "* ntank_p__c3", id="no_c3"),
])
def test_edited_core_just_inside_limits_passes(tmp_path, old, new):
    assert wiring.measure(edited(tmp_path, old, new))["cell"] == "coupled_vco_8g7"


@pytest.mark.parametrize("old", [
    pytest.param("X11 ntank_p__c1", id="no_c1"),
    pytest.param("X10 vss__s1", id="no_m8"),
])
def test_core_short_of_a_device_fails(tmp_path, old):
    with pytest.raises(wiring.WiringError, match="holds no"):
        wiring.measure(edited(tmp_path, old, "* " + old.split(" ", 1)[1]))


@pytest.mark.parametrize("text", ["", "* coupled_vco_8g7, extracted by Magic\n"])
def test_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "empty.spice"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match="no complete .subckt"):
        wiring.measure(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no extracted netlist"):
        wiring.measure(tmp_path / "missing.spice")


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "dasil.wiring"]
    missing = subprocess.run([*command, str(tmp_path / "MISSING")], cwd=ROOT, env=tool_environment(),
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert "no extracted netlist" in missing.stderr

    good = subprocess.run([*command, "--json", str(CORE)], cwd=ROOT, env=tool_environment(),
                          capture_output=True, text=True)
    assert good.returncode == 0
    printed, expected = json.loads(good.stdout), wiring.measure(CORE)
    assert printed["resistance"] == pytest.approx(expected["resistance"], rel=EXACT)
    assert printed["capacitance"] == pytest.approx(expected["capacitance"], rel=EXACT)


# ---------------------------------------------------------------- mirror ratio
@pytest.mark.parametrize("first, second, expected", [
    (3, 2, 1.5),
    (2, 3, 1.5),
    (0, 2, math.inf),
    (2, 0, math.inf),
])
def test_mirror_ratio(first, second, expected):
    assert wiring.mirror_ratio(first, second) == expected
