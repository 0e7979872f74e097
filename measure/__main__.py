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
    return {"t90_us": figures.t90_us(waves, final), "vout_final": final}, waves.time[0]


def light(waves, after):
    periods = figures.regulation_periods(waves, after)
    stats = figures.vout_statistics(waves, [(periods[0][0], waves.time[-1])])
    return {"vout_min": stats["vout_min"], "vout_max": float(waves["vout"].max()), "periods": len(periods)}, periods[0][0]


def idle(waves, after):
    periods = figures.regulation_periods(waves, after)
    begin, end = periods[0][0], periods[-1][1]
    return {"iin_ua": figures.input_current_ua(waves, begin, end), "vout_avg": figures.vout_statistics(waves, periods)["vout_avg"],
            "periods": len(periods)}, begin


BENCHES = {
    "unreg": (unregulated, PHASE_NODES),
    "reg": (regulated, PHASE_NODES + POWER_NODES + ["skip"] + SWITCH_CURRENTS),
    "startup": (startup, ["en", "clk", "skip"]),
    "light": (light, ["skip"]),
    "idle": (idle, ["skip", "iin", "ibias"]),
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
