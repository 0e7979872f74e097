"""Synthetic waveforms with known figures, written as ngspice wrdata files."""

import numpy as np

PERIOD = 100e-9
NAMES = ["vin", "vout", "clk", "en", "skip", "vbias", "iin", "iclk", "ibias", "isink", "clkg", "ga", "gb", "pa1", "pb1",
         "va", "vb", "pwa", "pwb", "nw", "bx", "by", "bza", "bzb", "imna", "imnb", "impa", "impb"]


def square(time, start, high, low=0.0, period=PERIOD, edge=1e-9):
    """A clock that rises at start + k * period and falls half a period later."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def pulse(time, begin, end, level, edge=0.2e-9):
    """level between begin and end, with linear edges."""
    up = np.clip((time - begin) / edge, 0, 1)
    down = np.clip((time - end) / edge, 0, 1)
    return level * (up - down)


def quiet(time, vin=1.8, vout=3.0):
    """Every vector at a steady, plausible level: no switching, no current."""
    flat = np.ones_like(time)
    columns = {name: 0.0 * flat for name in NAMES}
    columns.update(vin=vin * flat, vout=vout * flat, en=vin * flat, vbias=0.6 * flat, va=vin * flat, vb=vin * flat,
                   pwa=vin * flat, pwb=vin * flat, nw=2 * vin * flat, ga=vin * flat, gb=vin * flat, bx=vin * flat,
                   by=vin * flat, bza=vin * flat, bzb=vin * flat)
    return columns


def steps(time, transitions, low, high, edge):
    """A waveform from low, moving to high (1) or low (0) at each (moment, state), with linear edges."""
    wave, state = low + 0 * time, 0
    for moment, target in transitions:
        wave = wave + (target - state) * (high - low) * np.clip((time - moment) / edge, 0, 1)
        state = target
    return wave


def phases(time, dead, vin=1.8, edge=0.5e-9, first=10e-9):
    """GA, GB, PA1 and PB1 of a pump that runs every half-period, with six dead times in the order
    GA falls, PA1 rises, PB1 falls, GB rises (from a rising CLKG), then GB falls, PB1 rises, PA1 falls,
    GA rises (from a falling CLKG). A sequence of six (d1 .. d6) is used for every period, or a list of
    such sequences, one for each period."""
    transitions = {"ga": [], "gb": [], "pa1": [], "pb1": []}
    start, count = first, 0
    while start + PERIOD < time[-1]:
        d1, d2, d3, d4, d5, d6 = dead[count] if isinstance(dead[0], (list, tuple)) else dead
        ga_fall = start
        pa1_rise = ga_fall + d1
        pb1_fall = pa1_rise + d2
        gb_rise = pb1_fall + d3
        gb_fall = start + PERIOD / 2
        pb1_rise = gb_fall + d4
        pa1_fall = pb1_rise + d5
        ga_rise = pa1_fall + d6
        transitions["ga"] += [(ga_fall, 0), (ga_rise, 1)]
        transitions["pa1"] += [(pa1_rise, 1), (pa1_fall, 0)]
        transitions["pb1"] += [(pb1_fall, 0), (pb1_rise, 1)]
        transitions["gb"] += [(gb_rise, 1), (gb_fall, 0)]
        start, count = start + PERIOD, count + 1
    return {
        # GA high and PB1 high before the first period, as after a falling CLKG
        "ga": steps(time, [(-edge, 1)] + transitions["ga"], vin, 2 * vin, edge),
        "gb": steps(time, transitions["gb"], vin, 2 * vin, edge),
        "pa1": steps(time, transitions["pa1"], 0, vin, edge),
        "pb1": steps(time, [(-edge, 1)] + transitions["pb1"], 0, vin, edge),
    }


def plates(time, transitions, vin=1.8, high=3.2, drop=0.05, edge=0.5e-9):
    """VA, VB, GA and GB of the doubler for a CLKG that moves at each (moment, state). Plate A is pumped
    to high while CLKG is high and recharged to drop below VIN while it is low, and plate B the other way
    round. Each NMOS gate is at 2 * VIN while its plate recharges and at VIN otherwise."""
    inverted = [(-edge, 1)] + [(moment, 1 - state) for moment, state in transitions]
    return {
        "va": steps(time, transitions, vin - drop, high, edge),
        "vb": steps(time, inverted, vin - drop, high, edge),
        "ga": steps(time, inverted, vin, 2 * vin, edge),
        "gb": steps(time, transitions, vin, 2 * vin, edge),
    }


def write(path, time, columns):
    names = ["time"] + NAMES
    data = np.column_stack([time] + [columns[name] for name in NAMES])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in data:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
