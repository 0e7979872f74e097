"""Draws the datasheet's curves from the model's records and one sign-off run of the transistors.

usage: python3 doc/plots.py RECORDS_FOLDER SIGNOFF_OUTPUT RUN_NAME [OUT_FOLDER]

RECORDS_FOLDER is written by python3 -m model.records, SIGNOFF_OUTPUT is a sign-off run's output
folder (build/signoff/withy_pump), and the pictures go to OUT_FOLDER (default doc/).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import figures  # noqa: E402
from measure.waves import read  # noqa: E402


# EN rises at 0.3 us in the model's start-up records
MODEL_ENABLE_US = 0.3


def records(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def transistor_values(run):
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            # where reads "tt iload=100u vdd=1.8", with the row's settings after the corner
            values[(record["row"], record["where"].split()[0])] = float(record["value"])
    return values


def run_folder(run, bench, corner):
    found = [folder for folder in sorted((run / "spec" / bench).glob(f"{corner}*")) if "_sample_" not in folder.name]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} runs of {bench} at {corner} in {run}, one is needed")
    return found[0]


def transistor_duty(run, bench):
    """CLKG edges per half-period of CLK over the whole regulation periods of a tt run."""
    waves = read(run_folder(run, bench, "tt") / "waves.txt", needed=["clkg", "skip", "vin", "clk"])
    periods = figures.regulation_periods(waves, 2e-6 if bench == "reg" else 0.0)
    begin, end = periods[0][0], periods[-1][1]
    # a restart's CLKG edge opens its period, so the edge that closes the window belongs to the next
    moments = figures.clkg_edges(waves, begin, end)
    return int(np.sum(moments < end - 1e-9)) / ((end - begin) / 50e-9)


def load_plot(duty, values, name, out):
    figure, (vout_axis, efficiency_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for vin in sorted({row["vin_v"] for row in duty}):
        rows = [row for row in duty if row["vin_v"] == vin and float(row["iload_ua"]) > 0]
        load = np.array([float(row["iload_ua"]) for row in rows])
        vout = np.array([float(row["vout_avg_v"]) for row in rows])
        iin = np.array([float(row["iin_ua"]) for row in rows])
        vout_axis.plot(load, vout, marker=".", label=f"model, {float(vin):g} V")
        efficiency_axis.plot(load, 100 * vout * load / (float(vin) * iin), marker=".", label=f"model, {float(vin):g} V")
    vout_axis.plot([100], [values[("function_typical", "tt")]], "k^", label="transistors, 1.8 V")
    efficiency_axis.plot([100], [values[("efficiency", "tt")]], "k^", label="transistors, 1.8 V")
    vout_axis.set(xlabel="load (uA)", ylabel="mean VOUT (V)", title="regulated VOUT, tt")
    efficiency_axis.set(xlabel="load (uA)", ylabel="efficiency (%)", title="efficiency, tt")
    for axis in (vout_axis, efficiency_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"model: records in doc/model_records; transistors: {name}, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "load.png", dpi=110)


def skip_plot(duty, values, run, name, out):
    figure, (duty_axis, ripple_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for vin in sorted({row["vin_v"] for row in duty}):
        rows = [row for row in duty if row["vin_v"] == vin]
        load = [float(row["iload_ua"]) for row in rows]
        duty_axis.plot(load, [100 * float(row["transfers_per_half_period"]) for row in rows], marker=".",
                       label=f"model, {float(vin):g} V")
        ripple_axis.plot(load, [float(row["ripple_mv"]) for row in rows], marker=".", label=f"model, {float(vin):g} V")
    for bench, load, vin, marker in [("reg", 100, 1.8, "k^"), ("light", 10, 1.98, "kv")]:
        duty_axis.plot([load], [100 * transistor_duty(run, bench)], marker, label=f"transistors, {vin:g} V")
    ripple_axis.plot([100], [values[("ripple_stretch", "tt")]], "k^", label="transistors, 1.8 V")
    duty_axis.set(xlabel="load (uA)", ylabel="half-periods that transfer (%)", title="skip duty, tt")
    ripple_axis.set(xlabel="load (uA)", ylabel="peak-to-peak (mV)", title="ripple, tt")
    for axis in (duty_axis, ripple_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"model: records in doc/model_records; transistors: {name}, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "skip.png", dpi=110)


def startup_plot(folder, run, name, out):
    figure, (short_axis, long_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    waves = read(run_folder(run, "startup", "tt") / "waves.txt", needed=["en", "vout"])
    enable = waves.time[np.argmax(waves["en"] > 0.5 * np.max(waves["en"]))]
    short_axis.plot(1e6 * (waves.time - enable), waves["vout"], "k", label="transistors, 500 pF")
    for path, axis in [("startup_500pf.csv", short_axis), ("startup_10000pf.csv", long_axis),
                       ("startup_100000pf.csv", long_axis)]:
        rows = records(folder / path)
        label = {"startup_500pf.csv": "model, 500 pF", "startup_10000pf.csv": "model, 10 nF",
                 "startup_100000pf.csv": "model, 100 nF"}[path]
        axis.plot([float(row["time_us"]) - MODEL_ENABLE_US for row in rows], [float(row["vout_v"]) for row in rows],
                  label=label)
    short_axis.set(xlabel="time from EN (us)", ylabel="VOUT (V)", title="start-up, 1.62 V, 100 uA, tt", xlim=(-0.5, 8))
    long_axis.set(xlabel="time from EN (us)", ylabel="VOUT (V)", title="start-up into large loads", xscale="log")
    for axis in (short_axis, long_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"model: records in doc/model_records; transistors: {name}, extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=110)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder, run, name = Path(argv[0]), Path(argv[1]), argv[2]
    out = Path(argv[3]) if len(argv) > 3 else Path("doc")
    duty, values = records(folder / "duty.csv"), transistor_values(run)
    load_plot(duty, values, name, out)
    skip_plot(duty, values, run, name, out)
    startup_plot(folder, run, name, out)


if __name__ == "__main__":
    main(sys.argv[1:])
