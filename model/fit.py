"""Parameters of the pump model, read from the waveforms of the block runs."""

import re

import numpy as np

from measure import MeasureError, figures
from measure.waves import average, crossings, integral

HALF_PERIOD = 50e-9

# a plate's own nets: (top plate, bottom plate, recharge gate, the other bottom plate)
PLATES = {"a": ("va", "pa1", "ga", "pb1"), "b": ("vb", "pb1", "gb", "pa1")}
SWITCH_NAMES = [("imna", "impa"), ("imnb", "impb")]


def cycle_means(waves, start, names):
    """Mean of each named vector over every whole CLKG period (rising edge to rising edge) from start."""
    rising = figures.edges(waves, "clkg", +1, start)
    if len(rising) < 4:
        raise MeasureError(f"the run holds {max(len(rising) - 1, 0)} whole CLKG periods from {start:.3g} s, four are needed")
    spans = list(zip(rising[:-1], rising[1:]))
    table = {name: np.array([average(waves.time, waves[name], begin, end) for begin, end in spans]) for name in names}
    table["time"] = np.array([(begin + end) / 2 for begin, end in spans])
    return table


def pump_current(means, cload):
    """Current that the pump delivers in each inner period: the sink plus the load capacitor's charging,
    from the slope of the neighbouring period means."""
    slope = (means["vout"][2:] - means["vout"][:-2]) / (means["time"][2:] - means["time"][:-2])
    return means["vout"][1:-1], means["isink"][1:-1] + cload * slope, means["iin"][1:-1]


def line_fit(x, y):
    """Least-squares line through the points, as (slope, intercept); the points must spread in x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a line fit needs two or more finite points")
    if np.ptp(x) <= 0:
        raise MeasureError("the points of a line fit all lie at one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def output_resistance(runs, cload):
    """Open-circuit level (V), output resistance (ohm) and the input-current line (uA per uA, uA) from the
    runs at two or more loads. VOUT against the pump's current is one line, and so is the input current."""
    level, current, supply = [], [], []
    for means in runs:
        vout, delivered, iin = pump_current(means, cload)
        level.append(vout)
        current.append(delivered)
        supply.append(iin)
    level, current, supply = np.concatenate(level), np.concatenate(current), np.concatenate(supply)
    if np.ptp(current) < 5e-6:
        raise MeasureError("the runs' pump currents lie within 5 uA, so no output resistance can be fitted")
    slope, intercept = line_fit(current, level)
    if slope >= 0:
        raise MeasureError(f"VOUT rises with the load ({slope:.4g} ohm), so the runs are not a pump's")
    gain, overhead = line_fit(current, supply)
    return {"voc": intercept, "rout": -slope, "iin_gain": gain, "iin_overhead": overhead}


def intervals(waves, name, level_high, start):
    """(begin, end) of every whole interval in which the node is high (level_high) or low, from start."""
    rising = figures.edges(waves, name, +1, start)
    falling = figures.edges(waves, name, -1, start)
    first, second = (rising, falling) if level_high else (falling, rising)
    spans = []
    for begin in first:
        later = second[second > begin]
        if len(later):
            spans.append((begin, later[0]))
    return spans


def overlap(first, second):
    """Intersections of two lists of intervals."""
    spans = []
    for a0, a1 in first:
        for b0, b1 in second:
            begin, end = max(a0, b0), min(a1, b1)
            if end > begin:
                spans.append((begin, end))
    return spans


def decay_constant(time, current, begin, end):
    """Time constant of a switch current's exponential decay inside the window, from the times at
    which its cumulative charge last rises through 25% and 75% of the whole decay's charge:
    (t75 - t25) / ln 3. The window cuts the decay short, so the whole charge is the window's over
    1 - exp(-window / tau), found by iteration. An edge's spike carries charge forward and back
    within a fraction of a nanosecond, so the last crossings pass it by. None for a window that
    carries no forward charge or no clean decay."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 8:
        return None
    t, i = time[inside], current[inside]
    charge = np.concatenate(([0.0], np.cumsum((i[1:] + i[:-1]) * np.diff(t) / 2)))
    total = charge[-1]
    if total <= 0:
        return None
    share, tau = 1.0, None
    for _ in range(20):
        if 0.75 / share >= 0.98:
            return None
        quarter = crossings(t, charge, 0.25 / share * total, +1)
        three_quarters = crossings(t, charge, 0.75 / share * total, +1)
        if not len(quarter) or not len(three_quarters) or three_quarters[-1] <= quarter[-1]:
            return None
        tau = float((three_quarters[-1] - quarter[-1]) / np.log(3.0))
        share = 1.0 - np.exp(-(end - begin) / tau)
    return tau


def loop_constants(waves, start):
    """Median windows and time constants of the recharge (gate high, bottom plate low) and transfer
    (own bottom plate high, other one low) of both plates, from the main switches' own currents."""
    recharge_windows, transfer_windows, recharge_tau, transfer_tau = [], [], [], []
    for (top, bottom, gate, other), (recharge_switch, transfer_switch) in zip(PLATES.values(), SWITCH_NAMES):
        recharge = overlap(intervals(waves, gate, True, start), intervals(waves, bottom, False, start))
        transfer = overlap(intervals(waves, bottom, True, start), intervals(waves, other, False, start))
        for begin, end in recharge:
            recharge_windows.append(end - begin)
            tau = decay_constant(waves.time, waves[recharge_switch], begin, end)
            if tau is not None:
                recharge_tau.append(tau)
        for begin, end in transfer:
            transfer_windows.append(end - begin)
            tau = decay_constant(waves.time, waves[transfer_switch], begin, end)
            if tau is not None:
                transfer_tau.append(tau)
    for name, values in (("recharge", recharge_tau), ("transfer", transfer_tau)):
        if len(values) < 4:
            raise MeasureError(f"only {len(values)} {name} windows show an exponential decay, four are needed")
    return {
        "t_recharge": float(np.median(recharge_windows)),
        "t_transfer": float(np.median(transfer_windows)),
        "tau_recharge": float(np.median(recharge_tau)),
        "tau_transfer": float(np.median(transfer_tau)),
    }


def boost_ratio(waves, start):
    """Step of the top plate over the step of its bottom plate while both switches are off, which is
    cfly / (cfly + ctop). It is read between 2% and 98% of the bottom plate's rise."""
    ratios = []
    for top, bottom, _, _ in PLATES.values():
        level = np.max(waves["vin"])
        low = crossings(waves.time, waves[bottom], 0.02 * level, +1)
        high = crossings(waves.time, waves[bottom], 0.98 * level, +1)
        for begin in low[low >= start]:
            after = high[high > begin]
            if not len(after) or after[0] - begin > 3e-9:
                continue
            end = after[0]
            step = np.interp(end, waves.time, waves[bottom]) - np.interp(begin, waves.time, waves[bottom])
            rise = np.interp(end, waves.time, waves[top]) - np.interp(begin, waves.time, waves[top])
            ratios.append(rise / step)
    if len(ratios) < 4:
        raise MeasureError(f"only {len(ratios)} clean boost steps in the run, four are needed")
    ratio = float(np.median(ratios))
    if not 0.5 < ratio <= 1.0:
        raise MeasureError(f"the boost ratio {ratio:.4g} is no capacitive divider's")
    return ratio


def reversion(waves, begin, end):
    """Mean share of the forward charge that the main switches' channels carry backwards, by the
    definition of the reverse-charge figure, over the window."""
    backward = 0.0
    for name, (polarity, plate, outer, gate) in figures.SWITCHES.items():
        source = waves[outer]
        reversed_on = (polarity * (waves[plate] - source) > 0) & (polarity * (waves[gate] - source) > 0)
        backward += integral(waves.time, np.where(reversed_on, np.maximum(-waves[name], 0.0), 0.0), begin, end)
    delivered = integral(waves.time, waves["impa"] + waves["impb"], begin, end)
    if delivered <= 0:
        raise MeasureError("the transfer switches delivered no charge")
    return backward / delivered


def architecture_rout(cfly, cload, r_recharge, r_transfer, t_recharge, t_transfer, half_period=HALF_PERIOD):
    """R_out = (1 - ab) / (2fC(1 - a)(1 - b)) of the two loops."""
    frequency = 0.5 / half_period
    series = cfly * cload / (cfly + cload)
    a = np.exp(-t_recharge / (r_recharge * cfly))
    b = np.exp(-t_transfer / (r_transfer * series))
    return float((1 - a * b) / (2 * frequency * cfly * (1 - a) * (1 - b)))


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def printed(text, names):
    """Values printed as 'name = number' in a log; every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{name} is printed {len(found)} times in the log, once is needed")
        values[name] = float(found[0])
    return values


def flying_units(netlist, cell="ccpump", top="va", bottom="pa1"):
    """(count, w, l) of every MIM between the plate's top and bottom nets in the cell, with m and
    mult counted; and the extracted coupling capacitors between the two nets, in farad."""
    units, coupling, inside = [], 0.0, False
    joined = re.sub(r"\n\+", " ", netlist)
    for line in joined.split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        nets = {words[1].lower(), words[2].lower()} if len(words) > 2 else set()
        if nets != {top, bottom}:
            continue
        if head.startswith("x") and len(words) > 3 and words[3].lower().endswith("cap_mim_m3_1"):
            keys = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", " ".join(words[4:]).lower()))
            if not {"w", "l"} <= keys.keys():
                raise MeasureError(f"a flying capacitor has no w or l: {line.strip()}")
            count = float(keys.get("m", 1)) * float(keys.get("mult", 1))
            units.append((count, float(keys["w"]), float(keys["l"])))
        elif head.startswith("c") and len(words) > 3:
            coupling += spice_number(words[3])
    if not units:
        raise MeasureError(f"no cap_mim_m3_1 between {top} and {bottom} in {cell}")
    return units, coupling


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", word.lower())
    if not match:
        raise MeasureError(f"{word} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)
