import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waves import Waves
from model import fit

CLOAD = 500e-12
ROOT = Path(__file__).resolve().parent.parent


def settling_means(voc, rout, load, start, cycles=20, overhead=40e-6):
    """Period means of a rail that settles with rout * CLOAD from start at a constant sink."""
    time = (np.arange(cycles) + 0.5) * 100e-9
    final = voc - rout * load
    vout = final + (start - final) * np.exp(-time / (rout * CLOAD))
    delivered = (voc - vout) / rout
    return {"time": time, "vout": vout, "isink": np.full(cycles, load), "iin": 2 * delivered + overhead}


def test_line_fit_known_answer():
    slope, intercept = fit.line_fit([1, 2, 3], [5, 3, 1])
    assert slope == pytest.approx(-2)
    assert intercept == pytest.approx(7)


@pytest.mark.parametrize("x, y", [([1, 1, 1], [1, 2, 3]), ([1], [1]), ([1, 2], [1, np.nan]), ([1, 2, 3], [1, 2])])
def test_line_fit_refuses_degenerate_points(x, y):
    with pytest.raises(MeasureError):
        fit.line_fit(x, y)


@pytest.mark.parametrize("order", [1, -1])
def test_output_resistance_from_two_unsettled_runs(order):
    runs = [settling_means(3.2, 1600.0, 20e-6, 3.15), settling_means(3.2, 1600.0, 60e-6, 3.13)][::order]
    result = fit.output_resistance(runs, CLOAD)
    assert result["voc"] == pytest.approx(3.2, abs=2e-3)
    assert result["rout"] == pytest.approx(1600.0, rel=0.02)
    assert result["iin_gain"] == pytest.approx(2.0, rel=0.02)
    assert result["iin_overhead"] == pytest.approx(40e-6, rel=0.05)


def test_output_resistance_needs_spread_loads():
    runs = [settling_means(3.2, 1600.0, 20e-6, 3.168), settling_means(3.2, 1600.0, 22e-6, 3.1648)]
    with pytest.raises(MeasureError):
        fit.output_resistance(runs, CLOAD)


def test_output_resistance_refuses_a_rail_that_rises_with_load():
    runs = [settling_means(3.2, 1600.0, 20e-6, 3.168), settling_means(3.2, 1600.0, 60e-6, 3.104)]
    runs[0]["vout"], runs[1]["vout"] = runs[1]["vout"] - 0.1, runs[0]["vout"] + 0.1
    with pytest.raises(MeasureError):
        fit.output_resistance(runs, CLOAD)


@pytest.mark.parametrize("tau", [3e-9, 6e-9, 12e-9])
def test_decay_constant_with_an_edge_spike(tau):
    time = np.linspace(0, 45e-9, 4501)
    current = 150e-6 * np.exp(-time / tau)
    # an edge spike of 1 mA forward and back, about a third of the packet at 3 ns
    current[:5] += 1e-3
    current[5:10] -= 1e-3
    assert fit.decay_constant(time, current, 0.0, 45e-9) == pytest.approx(tau, rel=0.05)


def test_decay_constant_of_a_backward_window_is_none():
    time = np.linspace(0, 45e-9, 451)
    assert fit.decay_constant(time, -1e-6 * np.exp(-time / 5e-9), 0.0, 45e-9) is None


def test_architecture_rout_limits():
    cfly = 30e-12
    slow = fit.architecture_rout(cfly, CLOAD, 1.0, 1.0, 45e-9, 45e-9)
    assert slow == pytest.approx(1 / (2 * 10e6 * cfly), rel=1e-6)
    # with long time constants both loops add their own R / (2 f window)
    fast = fit.architecture_rout(cfly, 1.0, 1e5, 2e5, 40e-9, 50e-9)
    assert fast == pytest.approx(1e5 / (2 * 10e6 * 40e-9) + 2e5 / (2 * 10e6 * 50e-9), rel=0.01)


def boost_waves(ratio):
    time = np.arange(0, 400e-9, 0.1e-9)
    half = ((time // 50e-9) % 2).astype(bool)
    pa1 = np.where(half, 1.62, 0.0)
    pb1 = np.where(half, 0.0, 1.62)
    # 1 ns edges
    kernel = np.ones(10) / 10
    pa1, pb1 = np.convolve(pa1, kernel, "same"), np.convolve(pb1, kernel, "same")
    columns = {"time": time, "vin": np.full_like(time, 1.62), "pa1": pa1, "pb1": pb1,
               "va": 1.62 + ratio * pa1, "vb": 1.62 + ratio * pb1}
    return Waves(columns)


@pytest.mark.parametrize("ratio", [0.98, 0.9])
def test_boost_ratio_known_answer(ratio):
    assert fit.boost_ratio(boost_waves(ratio), 10e-9) == pytest.approx(ratio, abs=2e-3)


def test_boost_ratio_refuses_a_gain():
    with pytest.raises(MeasureError):
        fit.boost_ratio(boost_waves(1.2), 10e-9)


def test_printed_values():
    assert fit.printed("a = 1.5\n b = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    for text in ["a = 1\n", "a = 1\na = 2\nb = 1\n", "a = x\nb = 1\n"]:
        with pytest.raises(MeasureError):
            fit.printed(text, ["a", "b"])


NETLIST = """.subckt ccpump PA1 PB1 VOUT VIN VSS
xca va PA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
xcb vb PB1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
X4 va PA1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw54 PA1 va 1.3p
Cw55 PA1 VSS 0.2p
.ends
"""


def test_flying_units_counts_multipliers_and_coupling():
    units, coupling = fit.flying_units(NETLIST)
    assert sorted(units) == [(1.0, 5.0, 5.0), (16.0, 30.0, 30.0)]
    assert coupling == pytest.approx(1.3e-12)


def test_flying_units_missing_capacitor_fails():
    with pytest.raises(MeasureError):
        fit.flying_units(NETLIST.replace("cap_mim_m3_1", "res_high_po"))


@pytest.mark.parametrize("word, value", [("1.3p", 1.3e-12), ("20f", 20e-15), ("2meg", 2e6), ("4.5e-15", 4.5e-15), ("100u", 1e-4)])
def test_spice_number(word, value):
    assert fit.spice_number(word) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(MeasureError):
        fit.spice_number("p1")


def test_model_compiles_in_verilator_and_icarus(tmp_path):
    sources = [str(ROOT / "rtl" / "skipctl.sv"), str(ROOT / "model" / "withy_pump.sv")]
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "withy_pump", *sources],
                          capture_output=True, text=True)
    assert lint.returncode == 0 and "%Warning" not in lint.stderr, lint.stderr
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "model.vvp"), *sources], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
