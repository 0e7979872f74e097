"""Prints the figures of one bench run as 'name = number' lines for signoff.

usage: python3 -m measure BENCH [--after SECONDS] [--file PATH]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, figures
from .waves import average, merge, read

WELL_NODES = ["vin", "vout", "va", "vb", "pwa", "pwb", "nw", "ga", "gb", "bx", "by", "bza", "bzb"]
PHASE_NODES = ["clk", "clkg", "ga", "gb", "pa1", "pb1"]
POWER_NODES = ["iin", "iclk", "ibias", "vbias", "isink"]
SWITCH_CURRENTS = ["imna", "imnb", "impa", "impb"]


# the unregulated window: ten whole clock cycles, all alike once VOUT has settled
UNREGULATED_CYCLES = 10


def unregulated(waves, after):
    vout_min, cycles = figures.unregulated_vout_min(waves, cycles_kept=UNREGULATED_CYCLES)
    begin, end = cycles[0][0], cycles[-1][1]
    figures.check_every_half_period(waves, begin, end)
    return {"vout_min": vout_min, "dead_time_min_ns": figures.dead_time_min_ns(waves, begin, end)}, begin


def regulated(waves, after):
    periods = figures.regulation_periods(waves, after)
    figures.check_settled(waves, periods, figures.SETTLED_PERIODS_V, "regulation period")
    begin, end = periods[0][0], periods[-1][1]
    stats = figures.vout_statistics(waves, periods)
    return {
        "vout_avg": stats["vout_avg"],
        "ripple_mv": stats["ripple_mv"],
        "efficiency_pct": figures.efficiency_pct(waves, begin, end),
        "reverse_pct": figures.reverse_pct(waves, begin, end),
        "reverse_terminal_pct": figures.reverse_terminal_pct(waves, begin, end),
        "dead_time_min_ns": figures.dead_time_min_ns(waves, begin, end),
        "periods": len(periods),
    }, begin


def startup(waves, after):
    """The final value is the mean over the last two regulation periods, or over the last two clock
    cycles where the rail settles below the trip point and never skips after the given time."""
    late = waves.time >= after
    if np.ptp(waves["skip"][late]) > 0.5 * np.max(waves["vin"]):
        periods = figures.regulation_periods(waves, after)
        final = average(waves.time, waves["vout"], periods[-2][0], periods[-1][1])
    else:
        _, cycles = figures.unregulated_vout_min(waves, cycles_kept=10)
        final = average(waves.time, waves["vout"], cycles[-2][0], cycles[-1][1])
    values = {"t90_us": figures.t90_us(waves, final), "vout_final": final}
    for (anode, cathode), (worst, above) in figures.junction_table(waves).items():
        name = f"{'vss' if anode == 'ground' else anode}_{cathode}"
        values[f"junction_{name}_mv"] = worst
        values[f"junction_{name}_above_ns"] = above
    return values, waves.time[0]


def light(waves, after):
    periods = figures.regulation_periods(waves, after)
    stats = figures.vout_statistics(waves, [(periods[0][0], waves.time[-1])])
    return {"vout_min": stats["vout_min"], "vout_max": float(waves["vout"].max()), "periods": len(periods)}, periods[0][0]


def light_from_restart(waves, after):
    """As light, but the peak too is read from the first restart after the given time. A run started
    near the trip level by .ic begins from a state that no running pump has, so its first transfer
    is no regulated peak."""
    values, begin = light(waves, after)
    values["vout_max"] = float(waves.window(begin, waves.time[-1])["vout"].max())
    return values, begin


def idle(waves, after):
    periods = figures.regulation_periods(waves, after)
    begin, end = periods[0][0], periods[-1][1]
    return {"iin_ua": figures.input_current_ua(waves, begin, end), "vout_avg": figures.vout_statistics(waves, periods)["vout_avg"],
            "periods": len(periods)}, begin


def reenable(waves, after):
    """Recovery from a disable: VOUT at EN's rising edge, the lowest VOUT from that edge on, and the
    time from that edge to the comparator's first trip (SKIP rising). The well figure is read over
    the whole run, the disabled part included."""
    rising = figures.edges(waves, "en", +1)
    if not len(rising):
        raise MeasureError("EN never rises")
    start = rising[0]
    late = waves.window(start, waves.time[-1])
    if np.ptp(late["skip"]) < 0.5 * np.max(late["vin"]):
        raise MeasureError("SKIP never toggles after EN rises, so the rail has not recovered")
    trips = figures.edges(late, "skip", +1)
    if not len(trips):
        raise MeasureError("SKIP never rises after EN rises, so the rail has not recovered")
    return {
        "vout_enable": float(np.interp(start, waves.time, waves["vout"])),
        "vout_min": float(late["vout"].min()),
        "recovery_us": 1e6 * (trips[0] - start),
    }, waves.time[0]


BENCHES = {
    "unreg": (unregulated, PHASE_NODES),
    "reg": (regulated, PHASE_NODES + POWER_NODES + ["skip"] + SWITCH_CURRENTS),
    "startup": (startup, ["en", "clk", "skip"]),
    "light": (light, ["skip"]),
    "light_trip": (light_from_restart, ["skip"]),
    "idle": (idle, ["skip", "iin", "ibias"]),
    "reenable": (reenable, ["en", "skip"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--after", type=float, default=0.0, help="start of the window in seconds")
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--switches", help="switch currents from measure.probe (default: switches.txt beside the waveform file)")
    options = parser.parse_args(argv)
    path = Path(options.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt")
    measure, nodes = BENCHES[options.bench]
    try:
        if set(SWITCH_CURRENTS) & set(nodes):
            switches = read(options.switches or path.with_name("switches.txt"), needed=SWITCH_CURRENTS)
            waves = merge(read(path), switches)
        else:
            waves = read(path)
        for name in WELL_NODES + nodes:
            waves[name]
        values, begin = measure(waves, options.after)
        values["well_forward_mv"] = figures.well_forward_mv(waves.window(begin, waves.time[-1]))
    except MeasureError as error:
        print(f"measure {options.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
