import numpy as np

from . import MeasureError
from .waves import average, crossings, integral

# forward bias is V(anode) - V(cathode) for each well junction of the drawn core; "ground" is VSS,
# the body of the small nmos on GA, GB, BX, BY, BZA and BZB. The start-up block's p+ in NW (the
# NW hold device's drain at VIN, the pass devices on na and nb) is not in the list.
JUNCTIONS = [
    ("pwa", "va"), ("pwa", "vin"), ("pwb", "vb"), ("pwb", "vin"),
    ("ground", "ga"), ("ground", "gb"), ("ground", "bx"), ("ground", "by"), ("ground", "bza"), ("ground", "bzb"),
    ("va", "nw"), ("vb", "nw"), ("vout", "nw"), ("bx", "nw"), ("by", "nw"),
]

# a pair (X, Y) must never be active together; the dead time runs from X leaving to Y entering
DEAD_TIME_PAIRS = [
    (("ga", 1), ("pa1", 1)), (("pa1", 1), ("ga", 1)),
    (("gb", 1), ("pb1", 1)), (("pb1", 1), ("gb", 1)),
    (("pa1", 0), ("pb1", 0)), (("pb1", 0), ("pa1", 0)),
    (("ga", 1), ("gb", 1)), (("gb", 1), ("ga", 1)),
]

# switch current: (polarity, plate, outer terminal, gate), polarity +1 for an nmos; each current is
# positive in the switch's forward direction, VIN to plate or plate to VOUT
SWITCHES = {
    "imna": (+1, "va", "vin", "ga"),
    "imnb": (+1, "vb", "vin", "gb"),
    "impa": (-1, "va", "vout", "vb"),
    "impb": (-1, "vb", "vout", "va"),
}

SETTLED_CYCLES_V = 2e-3
SETTLED_PERIODS_V = 5e-3


def midpoint(values, name):
    low, high = float(values.min()), float(values.max())
    if high - low < 0.1:
        raise MeasureError(f"{name} should switch but has no swing")
    return (low + high) / 2


def edges(waves, name, direction, start=None, stop=None):
    """Crossings of the 50% level of the node's own swing, both taken inside the window."""
    time, values = waves.time, waves[name]
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    found = crossings(time, values, midpoint(values[inside], name), direction)
    return found[(found >= start) & (found <= stop)]


def clock_cycles(waves, start, stop):
    """Whole CLK periods (rising edge to rising edge) inside the window."""
    rising = edges(waves, "clk", +1, start, stop)
    return list(zip(rising[:-1], rising[1:]))


def regulation_periods(waves, start):
    """Whole regulation periods (SKIP falling to SKIP falling) from start to the end of the run."""
    skip = waves["skip"]
    if np.ptp(skip) < 0.5 * np.max(waves["vin"]):
        raise MeasureError("SKIP never toggles, so the run holds no regulation period")
    falling = edges(waves, "skip", -1, start)
    periods = list(zip(falling[:-1], falling[1:]))
    if len(periods) < 2:
        raise MeasureError(f"the window holds {len(periods)} whole regulation period(s), two are needed")
    return periods


def check_settled(waves, spans, limit, what):
    means = [average(waves.time, waves["vout"], begin, end) for begin, end in spans]
    half = len(means) // 2
    early, late = np.mean(means[:half]), np.mean(means[half:])
    if abs(late - early) > limit:
        raise MeasureError(f"VOUT is not settled: the {what} means differ by {1e3 * abs(late - early):.1f} mV")


def vout_statistics(waves, spans):
    begin, end = spans[0][0], spans[-1][1]
    inside = (waves.time >= begin) & (waves.time <= end)
    vout = waves["vout"][inside]
    return {
        "vout_avg": average(waves.time, waves["vout"], begin, end),
        "vout_min": float(vout.min()),
        "vout_max": float(vout.max()),
        "ripple_mv": 1e3 * float(vout.max() - vout.min()),
    }


def unregulated_vout_min(waves, cycles_kept=20):
    cycles = clock_cycles(waves, waves.time[0], waves.time[-1])[-cycles_kept:]
    if len(cycles) < cycles_kept:
        raise MeasureError(f"the run holds fewer than {cycles_kept} whole clock cycles")
    means = [average(waves.time, waves["vout"], begin, end) for begin, end in cycles]
    if abs(means[-1] - means[-2]) > SETTLED_CYCLES_V:
        raise MeasureError(f"VOUT is not settled: the last two cycle means differ by {1e3 * abs(means[-1] - means[-2]):.1f} mV")
    # a slow approach passes the check above, so the window as a whole must not drift either
    drift = np.mean(means[-2:]) - np.mean(means[:2])
    if abs(drift) > SETTLED_CYCLES_V:
        raise MeasureError(f"VOUT is not settled: it moves {1e3 * drift:+.1f} mV across the window")
    inside = (waves.time >= cycles[0][0]) & (waves.time <= cycles[-1][1])
    return float(waves["vout"][inside].min()), cycles


def clkg_edges(waves, begin, end):
    """Every CLKG edge in the window, rising and falling, in time order."""
    return np.sort(np.concatenate([edges(waves, "clkg", +1, begin, end), edges(waves, "clkg", -1, begin, end)]))


def check_every_half_period(waves, begin, end, half=50e-9, tolerance=2e-9):
    """With regulation disabled CLKG must switch at every CLK edge."""
    moments = clkg_edges(waves, begin, end)
    if len(moments) < 2:
        raise MeasureError("CLKG does not switch in the window")
    worst = float(np.max(np.abs(np.diff(moments) - half)))
    if worst > tolerance:
        raise MeasureError(f"a CLKG half-period differs from {half * 1e9:g} ns by {worst * 1e9:.1f} ns while regulation is disabled")


def input_power(waves):
    return waves["vin"] * waves["iin"] + waves["vbias"] * waves["ibias"] + waves["clk"] * waves["iclk"]


def efficiency_pct(waves, begin, end):
    """Load energy over the energy into VIN, IBIAS and CLK. The sink's own current gives the load
    energy, which is the output energy less the load capacitor's change of stored energy."""
    load = integral(waves.time, waves["vout"] * waves["isink"], begin, end)
    supplied = integral(waves.time, input_power(waves), begin, end)
    if supplied <= 0 or load < 0:
        raise MeasureError("the energies have the wrong sign")
    return 100 * load / supplied


def input_current_ua(waves, begin, end):
    return 1e6 * (average(waves.time, waves["iin"], begin, end) + average(waves.time, waves["ibias"], begin, end))


def worst_reverse_pct(waves, begin, end, backward):
    """Worst pumping cycle: the backward charge of the main switches over the charge delivered. Backward
    charge in a skipped cycle counts in the next pumping cycle."""
    cycles = clock_cycles(waves, begin, end)
    if not cycles:
        raise MeasureError("the window holds no whole clock cycle")
    moments = clkg_edges(waves, begin, end)
    worst, carried, pumping = 0.0, 0.0, 0
    for start, stop in cycles:
        carried += sum(integral(waves.time, current, start, stop) for current in backward)
        if not np.any((moments >= start) & (moments < stop)):
            continue
        delivered = integral(waves.time, waves["impa"] + waves["impb"], start, stop)
        if delivered <= 0:
            raise MeasureError(f"a pumping cycle at {start:.4g} s delivered no charge")
        worst = max(worst, 100 * carried / delivered)
        carried, pumping = 0.0, pumping + 1
    if not pumping:
        raise MeasureError("the window holds no pumping cycle")
    return worst


def reverse_pct(waves, begin, end):
    """Worst pumping cycle: the charge that the main switches' channels carry backwards over the charge
    delivered. While a switch is reversed (plate above VIN for MNA, plate below VOUT for MPA), its outer
    terminal is the source, and the channel conducts only while the gate is on the conducting side of it
    (above VIN for an nmos, below VOUT for a pmos). A switch that is off or not reversed can carry no
    channel charge backwards, so backward terminal current then is displacement current through its
    overlap capacitance or junction current, and it is left out. The gate is compared with the source
    without a threshold, so the figure errs high."""
    backward = []
    for name, (polarity, plate, outer, gate) in SWITCHES.items():
        source = waves[outer]
        reversed_on = (polarity * (waves[plate] - source) > 0) & (polarity * (waves[gate] - source) > 0)
        backward.append(np.where(reversed_on, np.maximum(-waves[name], 0.0), 0.0))
    return worst_reverse_pct(waves, begin, end, backward)


def reverse_terminal_pct(waves, begin, end):
    """As reverse_pct, but every backward sample of the terminal currents counts."""
    return worst_reverse_pct(waves, begin, end, [np.maximum(-waves[name], 0.0) for name in SWITCHES])


def dead_time_min_ns(waves, begin, end):
    """Least dead time over every pair and every entry edge in the window, at 50% of each node's swing."""
    least = np.inf
    for (leaving, leaving_level), (entering, entering_level) in DEAD_TIME_PAIRS:
        leave = edges(waves, leaving, -1 if leaving_level else +1, begin - 25e-9, end)
        enter = edges(waves, entering, +1 if entering_level else -1, begin, end)
        if not len(enter) or not len(leave):
            raise MeasureError(f"no {entering} or {leaving} edge in the window")
        for moment in enter:
            nearest = leave[np.argmin(np.abs(leave - moment))]
            if abs(nearest - moment) > 25e-9:
                raise MeasureError(f"{entering} switched at {moment:.4g} s with no {leaving} edge within 25 ns")
            least = min(least, moment - nearest)
    return 1e9 * least


def t90_us(waves, final):
    rising = edges(waves, "en", +1)
    if not len(rising):
        raise MeasureError("EN never rises")
    start = rising[0]
    reach = crossings(waves.time, waves["vout"], 0.9 * final, +1)
    reach = reach[reach > start]
    if not len(reach):
        raise MeasureError("VOUT never reaches 90% of its final value")
    return 1e6 * (reach[0] - start)


def junction_bias(waves, anode, cathode):
    anode_level = 0 * waves.time if anode == "ground" else waves[anode]
    return anode_level - waves[cathode]


def well_forward_mv(waves):
    return 1e3 * max(float(np.max(junction_bias(waves, anode, cathode))) for anode, cathode in JUNCTIONS)


# above this forward bias a junction of the core injects noticeably
INJECTION_V = 0.5


def junction_table(waves):
    """For each well junction: its worst forward bias (mV) and the whole time it spends above
    INJECTION_V (ns), summed over the run."""
    table = {}
    for anode, cathode in JUNCTIONS:
        bias = junction_bias(waves, anode, cathode)
        above = np.where(bias > INJECTION_V, 1.0, 0.0)
        table[(anode, cathode)] = (1e3 * float(np.max(bias)), 1e9 * integral(waves.time, above, waves.time[0], waves.time[-1]))
    return table
