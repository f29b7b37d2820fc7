# ------------------------------------------------------------------------
# test_inductor.py
# Q and DC resistance of the lumped inductor model
# ------------------------------------------------------------------------
import math
import shutil
import subprocess

import pytest

from conftest import ROOT

MODEL = ROOT / "models" / "lumped_inductor.sp"

DECK = """* lumped inductor impedance
.include {model}
xl a 0 lumped_inductor l={inductance} q={q} fo={fo} rdc_per_nh=0.5
iac 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 1 {at} {at}
print real(v(a)) imag(v(a))
op
print v(a)
.endc
.end
"""


def impedance(tmp_path, inductance, q, fo, at=None):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on PATH")
    deck = tmp_path / "inductor.sp"
    deck.write_text(DECK.format(model=MODEL, inductance=inductance, q=q, fo=fo, at=at or fo))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value.split()[0].rstrip(","))
    for name in ("real(v(a))", "imag(v(a))"):
        if name not in values:
            raise AssertionError(f"ngspice printed no {name}:\n{result.stdout}\n{result.stderr}")
    return complex(values["real(v(a))"], values["imag(v(a))"])


# ---------------------------------------------------------------- Q at fo
@pytest.mark.parametrize("inductance, q, fo", [
    (2e-9, 4, 8.7e9),
    (3.5e-9, 4, 8.7e9),
    (1.7e-9, 5, 10e9),
])
def test_q_at_fo_is_the_stated_one(tmp_path, inductance, q, fo):
    z = impedance(tmp_path, inductance, q, fo)
    assert abs(z.imag / z.real - q) < 0.01 * q

    # Reactance stays within 1% of the drawn inductance
    assert abs(z.imag / (2 * math.pi * fo * inductance) - 1) < 0.01


def test_q_falls_below_fo(tmp_path):
    # The loss resistor is fixed, so Q scales about with frequency below fo.
    low = impedance(tmp_path, 2e-9, 4, 8.7e9, at=4.35e9)
    assert 1.8 < low.imag / low.real < 2.2
