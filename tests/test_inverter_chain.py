"""The sampler and the fits on ngspice runs of the inverter chain, with the kit's models"""

import math
import time

import pandas as pd
import pytest

from ocaromsizer.cli import main
from ocaromsizer.sizing import inverter_chain
from ocaromsizer.sizing.fits import fit_table
from ocaromsizer.sizing.sampler import deck
from ocaromsizer.sizing.samples import read_samples
from ocaromsizer.spice.runner import CORNERS, compose, render, run

pytestmark = pytest.mark.spice

SHIFTED = """three inverters, one with a slow nfet and one with a slow pfet
{% import "devices.sp.j2" as device %}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 20p 20p 400p 800p)
{% for name, n, p in (("plain", 0, 0), ("nslow", 0.05, 0), ("pslow", 0, 0.05)) %}
{{ device.nfet("n" ~ name, name, "in", "0", "0", 0.42, 0.15, n) }}
{{ device.pfet("p" ~ name, name, "in", "vdd", "vdd", 0.84, 0.15, p) }}
C{{ name }} {{ name }} 0 10f
{% endfor %}
.tran 1p 900p
.control
run
{% for name in ("plain", "nslow", "pslow") %}
meas tran fall_{{ name }} trig v(in) val=0.9 rise=1 targ v({{ name }}) val=0.9 fall=1
meas tran rise_{{ name }} trig v(in) val=0.9 fall=1 targ v({{ name }}) val=0.9 rise=1
let fall_{{ name }}_ps = fall_{{ name }} * 1e12
let rise_{{ name }}_ps = rise_{{ name }} * 1e12
print fall_{{ name }}_ps rise_{{ name }}_ps
{% endfor %}
.endc
.end
"""


def test_a_positive_offset_slows_the_edge_its_device_pulls(tmp_path):
    names = [f"{edge}_{name}_ps" for edge in ("fall", "rise") for name in ("plain", "nslow", "pslow")]
    edges = run(compose(render(SHIFTED, {}), CORNERS["tt"]), tmp_path, names)
    print("  " + ", ".join(f"{name} {edges[name]:.2f}" for name in names))
    assert edges["fall_nslow_ps"] > 1.03 * edges["fall_plain_ps"]
    assert edges["rise_pslow_ps"] > 1.03 * edges["rise_plain_ps"]
    assert abs(edges["rise_nslow_ps"] - edges["rise_plain_ps"]) < edges["fall_nslow_ps"] - edges["fall_plain_ps"]
    assert abs(edges["fall_pslow_ps"] - edges["fall_plain_ps"]) < edges["rise_pslow_ps"] - edges["rise_plain_ps"]


def test_a_fit_of_sampled_delays_predicts_a_fresh_run(tmp_path, capsys):
    problem = inverter_chain.problem()
    path = tmp_path / "samples.csv"
    start = time.perf_counter()
    assert inverter_chain.main(["--points", "4", "--perturbations", "1", "--seed", "3", "--out", str(path)]) == 0
    print(f"  sampled in {time.perf_counter() - start:.1f} s")
    table = read_samples(path)
    assert table.attrs["command"] == ("python -m ocaromsizer.sizing.inverter_chain --points 4 --perturbations 1 "
                                      f"--seed 3 --out {path}")
    assert len(table) == 8 and (table["status"] == "ok").all()
    for _, rows in table.groupby("point"):
        assert rows["delay_ps"].iloc[0] != rows["delay_ps"].iloc[1]

    # Simulate the middle of the box afresh
    fit = fit_table(table)[0]
    middle = {variable.name: math.sqrt(variable.lower * variable.upper) for variable in problem.variables}
    row = pd.Series({**middle, "dvt_nfet": 0.0, "dvt_pfet": 0.0})
    fresh = run(deck(problem, row), tmp_path / "fresh", ["delay_ps"])["delay_ps"]
    values = [[middle[name] for name in fit.monomial.names]]
    monomial, posynomial = fit.monomial(values)[0], fit.posynomial(values)[0]
    print(f"  at {middle}: simulated {fresh:.1f} ps, monomial {monomial:.1f} ps, posynomial {posynomial:.1f} ps "
          f"(RMSE {fit.monomial_rmse:.3f} and {fit.posynomial_rmse:.3f} over the samples)")
    assert monomial == pytest.approx(fresh, rel=0.1)
    assert posynomial == pytest.approx(fresh, rel=0.1)

    # Print the fits of the table
    printed = capsys.readouterr().out
    assert main(["fit", str(path)]) == 0
    out = capsys.readouterr().out
    print(printed + out)
    assert "delay_ps: 8 samples, fitted as delay_ps" in out and "monomial    RMSE" in out
