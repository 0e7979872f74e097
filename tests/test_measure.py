import math
from pathlib import Path

import numpy as np
import pytest
import synthetic

from measure import MeasureError, figures
from measure.__main__ import UNREGULATED_CYCLES, main
from measure.waves import Waves, read

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def waves_of(time, columns):
    return Waves({"time": time, **columns})


def timebase(stop, step=0.05 * NS):
    return np.arange(0, stop, step)


# reading

def test_repeated_time_stamp_keeps_the_later_row():
    waves = read(CASES / "time_repeated.txt")
    assert list(waves.time) == [0, 1e-9, 2e-9]
    assert list(waves["vout"]) == [3.0, 3.2, 3.3]


@pytest.mark.parametrize("name", ["garbled_row.txt", "no_header.txt", "short_row.txt", "time_backwards.txt",
                                  "not_a_number.txt", "empty.txt", "absent.txt"])
def test_bad_file_fails(name):
    with pytest.raises(MeasureError):
        read(CASES / name)


def test_missing_vector_fails(tmp_path):
    time = timebase(10 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, synthetic.quiet(time))
    assert read(path, needed=["vout"])["vout"][0] == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        read(path, needed=["vout", "nothere"])


def test_command_fails_on_garbled_file(capsys):
    assert main(["reg", "--file", str(CASES / "garbled_row.txt")]) == 1
    assert "error" in capsys.readouterr().err


# efficiency

def powered(time, iin=200e-6, iclk=10e-6, isink=100e-6):
    columns = synthetic.quiet(time)
    columns.update(iin=iin + 0 * time, ibias=2e-6 + 0 * time, iclk=iclk + 0 * time, isink=isink + 0 * time,
                   clk=synthetic.square(time, 10 * NS, 1.8))
    return columns


def test_efficiency_known_answer():
    time = timebase(1.02e-6)
    waves = waves_of(time, powered(time))
    # load 300 uW; VIN 360 uW, IBIAS 1.2 uW, CLK about half of 1.8 V times 10 uA
    clock = np.mean(waves["clk"][(time >= 10 * NS) & (time < 1010 * NS)]) * 10e-6
    expected = 100 * 300e-6 / (360e-6 + 1.2e-6 + clock)
    assert figures.efficiency_pct(waves, 10 * NS, 1010 * NS) == pytest.approx(expected, rel=2e-3)
    assert 80.5 < expected < 81.5


def test_efficiency_rejects_a_wrong_sign():
    time = timebase(1.01e-6)
    with pytest.raises(MeasureError):
        figures.efficiency_pct(waves_of(time, powered(time, iin=-200e-6, iclk=0)), 10 * NS, 1010 * NS)


def test_efficiency_rejects_a_window_outside_the_run():
    time = timebase(0.5e-6)
    with pytest.raises(MeasureError):
        figures.efficiency_pct(waves_of(time, powered(time)), 10 * NS, 1010 * NS)


# reverse charge

# levels that hold a switch reversed and on, with the gate between the source and the plate
CONDUCTING = {
    "imna": {"va": 3.2, "ga": 2.8},
    "imnb": {"vb": 3.2, "gb": 2.8},
    "impa": {"va": 2.0, "vb": 2.2},
    "impb": {"vb": 2.0, "va": 2.2},
}


def pumping(time, reverse, skipped=()):
    """Each pumped half-period delivers 20 pC through MPA or MPB. reverse maps a cycle to (switch, charge),
    which flows backwards 30 ns into the cycle while the switch is held reversed and on."""
    columns = synthetic.quiet(time)
    columns["clk"] = synthetic.square(time, 10 * NS, 1.8)
    transitions, state = [], 0
    for cycle in range(int((time[-1] - 10 * NS) / synthetic.PERIOD)):
        begin = 10 * NS + cycle * synthetic.PERIOD
        if cycle in skipped:
            continue
        for half, switch in ((0, "impa"), (1, "impb")):
            edge = begin + half * synthetic.PERIOD / 2
            state = 1 - state
            transitions.append((edge + 2 * NS, state))
            columns[switch] = columns[switch] + synthetic.pulse(time, edge + 10 * NS, edge + 30 * NS, 1e-3)
    columns["clkg"] = synthetic.steps(time, transitions, 0, 1.8, 0.5 * NS)
    columns.update(synthetic.plates(time, transitions))
    for cycle, (switch, charge) in reverse.items():
        begin = 10 * NS + cycle * synthetic.PERIOD
        columns[switch] = columns[switch] - synthetic.pulse(time, begin + 40 * NS, begin + 42 * NS, charge / (2 * NS))
        held = (time > begin + 39.5 * NS) & (time < begin + 42.7 * NS)
        for node, level in CONDUCTING[switch].items():
            columns[node] = np.where(held, level, columns[node])
    return columns


def test_reverse_known_answer():
    time = timebase(0.81e-6)
    waves = waves_of(time, pumping(time, {3: ("imna", 0.4e-12)}))
    assert figures.reverse_pct(waves, 10 * NS, 810 * NS) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("order", [{2: ("imna", 0.4e-12), 5: ("impb", 1.2e-12)},
                                   {2: ("impb", 1.2e-12), 5: ("imna", 0.4e-12)}])
def test_reverse_takes_the_worst_cycle_in_either_order(order):
    time = timebase(0.81e-6)
    waves = waves_of(time, pumping(time, order))
    # charge delivered is net of the reverse charge through MPB in that cycle
    expected = 100 * 1.2 / (40 - 1.2)
    assert figures.reverse_pct(waves, 10 * NS, 810 * NS) == pytest.approx(expected, rel=0.01)
    assert figures.reverse_terminal_pct(waves, 10 * NS, 810 * NS) == pytest.approx(expected, rel=0.01)


def test_reverse_in_a_skipped_cycle_counts_in_the_next_pumping_cycle():
    time = timebase(0.81e-6)
    waves = waves_of(time, pumping(time, {4: ("imnb", 0.4e-12), 5: ("imnb", 1.2e-12)}, skipped={4}))
    assert figures.reverse_pct(waves, 10 * NS, 810 * NS) == pytest.approx(4.0, rel=0.02)


# in the first half-period MNA and MPB are reversed and off, MNB and MPA on and forward; the second is the mirror
@pytest.mark.parametrize("half", [0, 1])
@pytest.mark.parametrize("switch", ["imna", "imnb", "impa", "impb"])
def test_reverse_leaves_out_displacement_current(switch, half):
    time = timebase(0.81e-6)
    columns = pumping(time, {})
    moment = 10 * NS + 3 * synthetic.PERIOD + half * synthetic.PERIOD / 2 + 40 * NS
    columns[switch] = columns[switch] - synthetic.pulse(time, moment, moment + 2 * NS, 0.2e-3) \
        + synthetic.pulse(time, moment + 4 * NS, moment + 6 * NS, 0.2e-3)
    waves = waves_of(time, columns)
    assert figures.reverse_pct(waves, 10 * NS, 810 * NS) == 0.0
    assert figures.reverse_terminal_pct(waves, 10 * NS, 810 * NS) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("node", ["va", "vb", "ga", "gb", "vin", "vout"])
def test_reverse_needs_the_plates_gates_and_rails(node):
    time = timebase(0.81e-6)
    columns = pumping(time, {3: ("imna", 0.4e-12)})
    del columns[node]
    with pytest.raises(MeasureError):
        figures.reverse_pct(waves_of(time, columns), 10 * NS, 810 * NS)


def test_reverse_needs_a_pumping_cycle():
    time = timebase(0.81e-6)
    waves = waves_of(time, pumping(time, {}, skipped=set(range(8))))
    with pytest.raises(MeasureError):
        figures.reverse_pct(waves, 10 * NS, 810 * NS)


# dead time

def phased(time, dead):
    columns = synthetic.quiet(time)
    columns.update(synthetic.phases(time, dead))
    return waves_of(time, columns)


def test_dead_time_known_answer():
    time = timebase(0.6e-6)
    dead = (1.0 * NS, 1.5 * NS, 2.0 * NS, 1.2 * NS, 0.8 * NS, 2.5 * NS)
    assert figures.dead_time_min_ns(phased(time, dead), 100 * NS, 500 * NS) == pytest.approx(0.8, abs=0.01)


def test_dead_time_of_an_overlap_is_negative():
    time = timebase(0.6e-6)
    dead = (1.0 * NS, -0.5 * NS, 2.0 * NS, 1.2 * NS, 0.9 * NS, 2.5 * NS)
    assert figures.dead_time_min_ns(phased(time, dead), 100 * NS, 500 * NS) == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("first, later", [(0.6, 0.9), (0.9, 0.6)])
def test_dead_time_takes_the_least_in_either_order(first, later):
    time = timebase(0.6e-6)
    sequences = [(1.0 * NS, first * NS, 2.0 * NS, 1.2 * NS, 1.1 * NS, 2.5 * NS)] * 3 + \
                [(1.0 * NS, 1.5 * NS, 2.0 * NS, 1.2 * NS, later * NS, 2.5 * NS)] * 3
    assert figures.dead_time_min_ns(phased(time, sequences), 100 * NS, 590 * NS) == pytest.approx(0.6, abs=0.01)


def test_dead_time_fails_without_a_partner_edge():
    time = timebase(0.6e-6)
    columns = synthetic.quiet(time)
    columns.update(synthetic.phases(time, (1 * NS,) * 6))
    columns["gb"] = 1.8 + 0 * time
    with pytest.raises(MeasureError):
        figures.dead_time_min_ns(waves_of(time, columns), 100 * NS, 500 * NS)


# regulation periods and VOUT

def regulating(time, periods, drift=0.0, period=1e-6):
    """SKIP falls at k * period + 0.1 us; VOUT rises 40 mV while pumping (a quarter period), then falls."""
    columns = synthetic.quiet(time)
    transitions = []
    for k in range(periods):
        transitions += [(k * period + 0.1e-6, 0), (k * period + 0.35e-6, 1)]
    columns["skip"] = synthetic.steps(time, [(-NS, 1)] + transitions, 0, 1.8, NS)
    phase = np.mod(time - 0.1e-6, period) / period
    triangle = np.where(phase < 0.25, phase / 0.25, (1 - phase) / 0.75)
    columns["vout"] = 2.98 + 0.04 * triangle + drift * (time / period)
    return waves_of(time, columns)


def test_vout_statistics_known_answer():
    time = timebase(4.2e-6, 1 * NS)
    waves = regulating(time, 5)
    periods = figures.regulation_periods(waves, 0)
    assert len(periods) == 4
    stats = figures.vout_statistics(waves, periods)
    assert stats["vout_avg"] == pytest.approx(3.0, abs=0.2e-3)
    assert stats["ripple_mv"] == pytest.approx(40, abs=0.2)
    assert stats["vout_min"] == pytest.approx(2.98, abs=0.2e-3)


def test_one_regulation_period_fails():
    time = timebase(2.2e-6, 1 * NS)
    with pytest.raises(MeasureError):
        figures.regulation_periods(regulating(time, 3), 0.5e-6)


def test_a_rail_that_never_skips_holds_no_period():
    time = timebase(2.2e-6, 1 * NS)
    columns = synthetic.quiet(time)
    with pytest.raises(MeasureError):
        figures.regulation_periods(waves_of(time, columns), 0)


def test_unsettled_regulation_fails():
    time = timebase(6.2e-6, 1 * NS)
    waves = regulating(time, 7, drift=8e-3)
    periods = figures.regulation_periods(waves, 0)
    with pytest.raises(MeasureError):
        figures.check_settled(waves, periods, figures.SETTLED_PERIODS_V, "regulation period")
    figures.check_settled(regulating(time, 7), periods, figures.SETTLED_PERIODS_V, "regulation period")


def unregulated(time, drift):
    columns = synthetic.quiet(time)
    columns["clk"] = synthetic.square(time, 10 * NS, 1.8)
    ripple = np.mod(time - 10 * NS, 50 * NS) / (50 * NS)
    columns["vout"] = 2.95 - 0.01 * ripple + drift * time / synthetic.PERIOD
    return waves_of(time, columns)


def test_unregulated_vout_min_known_answer():
    time = timebase(2.52e-6, 0.1 * NS)
    vout_min, cycles = figures.unregulated_vout_min(unregulated(time, 0.0))
    assert len(cycles) == 20
    assert vout_min == pytest.approx(2.94, abs=0.5e-3)


def test_unsettled_unregulated_vout_fails():
    time = timebase(2.52e-6, 0.1 * NS)
    with pytest.raises(MeasureError):
        figures.unregulated_vout_min(unregulated(time, -3e-3))


def test_slow_drift_across_the_window_fails():
    # 0.5 mV a cycle passes the last-two-cycles check, but moves 4.5 mV across the ten-cycle window
    # that the unreg bench reads
    time = timebase(2.52e-6, 0.1 * NS)
    with pytest.raises(MeasureError, match="across the window"):
        figures.unregulated_vout_min(unregulated(time, 0.5e-3), cycles_kept=UNREGULATED_CYCLES)


def test_unregulated_run_too_short_fails():
    time = timebase(1.0e-6, 0.1 * NS)
    with pytest.raises(MeasureError):
        figures.unregulated_vout_min(unregulated(time, 0.0))


def clocked(time, skipped=()):
    columns = synthetic.quiet(time)
    moments = [10 * NS + 2 * NS + k * synthetic.PERIOD / 2 for k in range(int(time[-1] / (synthetic.PERIOD / 2)) - 1)]
    transitions, state = [], 0
    for index, moment in enumerate(moments):
        if index not in skipped:
            state = 1 - state
            transitions.append((moment, state))
    columns["clkg"] = synthetic.steps(time, transitions, 0, 1.8, 0.5 * NS)
    return waves_of(time, columns)


def test_every_half_period_passes_a_steady_clock():
    time = timebase(1.0e-6, 0.1 * NS)
    figures.check_every_half_period(clocked(time), 100 * NS, 900 * NS)


def test_a_missed_clkg_edge_fails_while_unregulated():
    time = timebase(1.0e-6, 0.1 * NS)
    with pytest.raises(MeasureError):
        figures.check_every_half_period(clocked(time, skipped={9}), 100 * NS, 900 * NS)


# start-up

def test_t90_known_answer():
    time = timebase(12e-6, 2 * NS)
    columns = synthetic.quiet(time)
    columns["en"] = synthetic.steps(time, [(1e-6, 1)], 0, 1.8, 1 * NS)
    start = 1e-6 + 0.5 * NS
    columns["vout"] = np.where(time > start, 3.0 * (1 - np.exp(-(time - start) / 1e-6)), 0)
    assert figures.t90_us(waves_of(time, columns), 3.0) == pytest.approx(math.log(10), abs=5e-3)


def rising_rail(time, skips):
    """EN rises at 1 us and VOUT settles at 2.95 V with a 1 us time constant; SKIP pulses at the given times."""
    columns = synthetic.quiet(time, vin=1.62)
    columns["clk"] = synthetic.square(time, 10 * NS, 1.62)
    columns["en"] = synthetic.steps(time, [(1e-6, 1)], 0, 1.62, 1 * NS)
    start = 1e-6 + 0.5 * NS
    columns["vout"] = np.where(time > start, 2.95 * (1 - np.exp(-(time - start) / 1e-6)), 0)
    columns["skip"] = synthetic.steps(time, [step for moment in skips for step in ((moment, 1), (moment + 0.2e-6, 0))],
                                      0, 1.62, 1 * NS)
    return columns


@pytest.mark.parametrize("skips", [[], [3e-6]])
def test_startup_of_a_rail_that_settles_below_the_trip_point(tmp_path, capsys, skips):
    time = timebase(20e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, rising_rail(time, skips))
    assert main(["startup", "--after", "8e-6", "--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["t90_us"]) == pytest.approx(math.log(10), abs=0.01)


def test_t90_fails_when_vout_never_gets_there():
    time = timebase(12e-6, 2 * NS)
    columns = synthetic.quiet(time, vout=2.0)
    columns["en"] = synthetic.steps(time, [(1e-6, 1)], 0, 1.8, 1 * NS)
    with pytest.raises(MeasureError):
        figures.t90_us(waves_of(time, columns), 3.0)


# wells

@pytest.mark.parametrize("first, second", [(0.25, 0.1), (0.1, 0.25)])
def test_well_forward_takes_the_worst_junction(first, second):
    time = timebase(100 * NS)
    columns = synthetic.quiet(time)
    columns["pwa"] = columns["pwa"] + synthetic.pulse(time, 20 * NS, 22 * NS, first)
    columns["va"] = columns["va"] + synthetic.pulse(time, 60 * NS, 62 * NS, 1.8 + second)
    assert figures.well_forward_mv(waves_of(time, columns)) == pytest.approx(250, abs=1)


def test_well_forward_reads_reverse_bias_as_negative():
    time = timebase(100 * NS)
    assert figures.well_forward_mv(waves_of(time, synthetic.quiet(time))) == pytest.approx(0, abs=1e-6)


def test_junction_table_known_answer():
    time = timebase(200 * NS, 0.01 * NS)
    columns = synthetic.quiet(time)
    # pwa at VIN + 0.6 V for 5 ns with 0.2 ns edges, va at VIN: 600 mV forward, above 0.5 V for 4.87 ns
    columns["pwa"] = columns["pwa"] + synthetic.pulse(time, 20 * NS, 25 * NS, 0.6)
    # a second excursion, 0.4 V, never counts as above 0.5 V
    columns["vb"] = columns["vb"] + synthetic.pulse(time, 100 * NS, 140 * NS, 2.2)
    table = figures.junction_table(waves_of(time, columns))
    worst, above = table[("pwa", "va")]
    assert worst == pytest.approx(600, abs=1)
    assert above == pytest.approx(5.0 - 0.2 * 5 / 6 + 0.2 / 6, abs=0.02)
    worst, above = table[("vb", "nw")]
    assert worst == pytest.approx(400, abs=1)
    assert above == 0
    assert table[("vout", "nw")][0] == pytest.approx(-600, abs=1)


def test_startup_prints_each_junction(tmp_path, capsys):
    time = timebase(20e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, rising_rail(time, []))
    assert main(["startup", "--after", "8e-6", "--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["junction_pwa_va_mv"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["junction_vss_ga_mv"]) == pytest.approx(-1620, abs=1)
    assert float(printed["junction_vout_nw_above_ns"]) == 0


# light-load peak

def spiked_before_restart(time):
    """regulating(), with VOUT 0.2 V higher for 20 ns before the first restart at 0.1 us."""
    waves = regulating(time, 5)
    columns = dict(waves.columns)
    columns.pop("time")
    columns["vout"] = columns["vout"] + synthetic.pulse(time, 0.04e-6, 0.06e-6, 0.2)
    return columns


@pytest.mark.parametrize("bench, peak", [("light", 3.2), ("light_trip", 3.02)])
def test_light_trip_reads_the_peak_from_the_first_restart(tmp_path, capsys, bench, peak):
    time = timebase(4.2e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, spiked_before_restart(time))
    assert main([bench, "--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["vout_max"]) == pytest.approx(peak, abs=0.02)


# re-enable after a disable

def reenabled(time, disabled_bias=0.5, enabled_bias=0.2, trip=1.6e-6):
    """EN rises at 1 us. VOUT sits at 2.7 V, dips to 2.68 V at 1.1 us and climbs to 3.0 V by 1.5 us;
    SKIP rises at the trip. VOUT stands above NW by disabled_bias at 0.5 us and a plate above NW by
    enabled_bias at 1.2 us."""
    columns = synthetic.quiet(time, vin=1.98, vout=2.7)
    columns["clk"] = synthetic.square(time, 10 * NS, 1.98)
    columns["en"] = synthetic.steps(time, [(1e-6, 1)], 0, 1.98, 1 * NS)
    columns["skip"] = synthetic.steps(time, [(trip, 1)] if trip else [], 0, 1.98, 1 * NS)
    dip = np.interp(time, [0, 1e-6, 1.1e-6, 1.5e-6, 1], [2.7, 2.7, 2.68, 3.0, 3.0])
    columns["vout"] = dip
    columns["nw"] = np.maximum(dip, 2 * 1.98) - synthetic.pulse(time, 0.5e-6, 0.52e-6, 2 * 1.98 - 2.7 + disabled_bias)
    columns["va"] = columns["va"] + synthetic.pulse(time, 1.2e-6, 1.202e-6, 2 * 1.98 - 1.98 + enabled_bias)
    return columns


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


def test_reenable_known_answer(tmp_path, capsys):
    time = timebase(2.5e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, reenabled(time))
    assert main(["reenable", "--file", str(path)]) == 0
    printed = printed_figures(capsys)
    assert printed["vout_enable"] == pytest.approx(2.7, abs=1e-3)
    assert printed["vout_min"] == pytest.approx(2.68, abs=1e-3)
    assert printed["recovery_us"] == pytest.approx(0.6, abs=2e-3)
    assert printed["well_forward_mv"] == pytest.approx(500, abs=2)


@pytest.mark.parametrize("disabled, enabled", [(0.45, 0.2), (0.2, 0.45)])
def test_reenable_reads_the_wells_over_the_whole_run(tmp_path, capsys, disabled, enabled):
    time = timebase(2.5e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, reenabled(time, disabled, enabled))
    assert main(["reenable", "--file", str(path)]) == 0
    assert printed_figures(capsys)["well_forward_mv"] == pytest.approx(450, abs=2)


def test_reenable_fails_when_the_rail_never_trips(tmp_path, capsys):
    time = timebase(2.5e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, reenabled(time, trip=None))
    assert main(["reenable", "--file", str(path)]) == 1
    assert "not recovered" in capsys.readouterr().err


def test_reenable_fails_when_en_never_rises(tmp_path, capsys):
    time = timebase(2.5e-6, 1 * NS)
    columns = reenabled(time)
    columns["en"] = 0 * time
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, columns)
    assert main(["reenable", "--file", str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_reenable_fails_on_a_missing_vector(tmp_path, capsys):
    time = timebase(2.5e-6, 1 * NS)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, reenabled(time))
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "skip"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert main(["reenable", "--file", str(path)]) == 1
    assert "skip" in capsys.readouterr().err


def test_reenable_fails_on_a_garbled_file(capsys):
    assert main(["reenable", "--file", str(CASES / "garbled_row.txt")]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(0.35, 0.37), (0.37, 0.35)])
def test_reenable_takes_the_lowest_vout_in_either_order(tmp_path, capsys, first, second):
    # dips from 3.0 V to 2.65 and 2.63 V, both below the 2.68 V dip after EN
    time = timebase(2.5e-6, 1 * NS)
    columns = reenabled(time)
    columns["vout"] = columns["vout"] - synthetic.pulse(time, 1.6e-6, 1.62e-6, first) \
        - synthetic.pulse(time, 1.8e-6, 1.82e-6, second)
    path = tmp_path / "waves.txt"
    synthetic.write(path, time, columns)
    assert main(["reenable", "--file", str(path)]) == 0
    assert printed_figures(capsys)["vout_min"] == pytest.approx(2.63, abs=1e-3)
