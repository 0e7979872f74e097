"""Long records of the pump model: start-up into large loads, and the skip duty and ripple against load.

usage: python3 -m model.records RUN_FOLDER OUT_FOLDER

RUN_FOLDER holds a model bench run (its model_parameters.svh is used); OUT_FOLDER receives the CSV files.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HALF_PERIOD_NS = 50.0

STARTUP = [  # load capacitance, run length, trace step
    (500e-12, 20e-6, 20e-9),
    (10e-9, 200e-6, 200e-9),
    (100e-9, 2000e-6, 2e-6),
]
DUTY_SUPPLIES = [1.8, 1.98]
DUTY_LOADS_UA = [0, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]


class RecordError(Exception):
    pass


def simulate(include, parameters):
    with tempfile.TemporaryDirectory() as work:
        binary = Path(work) / "records.vvp"
        options = [f"-Precords_tb.{name}={value}" for name, value in parameters.items()]
        build = subprocess.run(["iverilog", "-g2012", "-I", str(include), *options, "-o", str(binary),
                                str(ROOT / "rtl" / "skipctl.sv"), str(ROOT / "model" / "withy_pump.sv"),
                                str(ROOT / "model" / "records_tb.sv")], capture_output=True, text=True)
        if build.returncode or build.stderr.strip():
            raise RecordError(f"iverilog failed: {(build.stderr or build.stdout).strip()}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        if done.returncode:
            raise RecordError(f"vvp failed: {done.stderr.strip()}")
        return done.stdout


def startup_record(include, cload, duration, step):
    text = simulate(include, {"startup": 1, "cload": cload, "vin_level": 1.62, "iload_level": 100e-6,
                              "duration": duration, "trace_step": step})
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("trace ")]
    trace = np.array(rows, dtype=float)
    if len(trace) < 100:
        raise RecordError(f"the start-up into {cload:g} F traced {len(trace)} points")
    time_us, vout, skip = trace[:, 0], trace[:, 1], trace[:, 2]
    if not np.any(skip > 0.5):
        raise RecordError(f"the start-up into {cload:g} F never reached the trip level")
    final = float(np.mean(vout[time_us >= 0.75 * time_us[-1]]))
    above = np.nonzero(vout >= 0.9 * final)[0]
    t90 = float(time_us[above[0]] - 0.3)
    return trace, t90, final


def duty_record(include, vin, load_ua):
    text = simulate(include, {"startup": 0, "vin_level": vin, "iload_level": load_ua * 1e-6,
                              "settle": 20e-6, "duration": 120e-6})
    periods = np.array([line.split()[1:] for line in text.splitlines() if line.startswith("period ")], dtype=float)
    if len(periods) < 2:
        raise RecordError(f"{len(periods)} whole regulation periods at {vin} V and {load_ua} uA, two are needed")
    span = periods[-1, 1] - periods[0, 0]
    edges = periods[:, 2].sum()
    samples = periods[:, 7].sum()
    return {
        "transfers_per_half_period": edges / (span / HALF_PERIOD_NS),
        "clkg_edges_per_us": 1e3 * edges / span,
        "ripple_mv": 1e3 * (periods[:, 4].max() - periods[:, 3].min()),
        "vout_avg_v": periods[:, 5].sum() / samples,
        "iin_ua": 1e6 * periods[:, 6].sum() / samples,
        "periods": len(periods),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    found = sorted(Path(argv[0]).rglob("model_parameters.svh"))
    if len(found) != 1:
        print(f"model.records: error: {len(found)} model_parameters.svh under {argv[0]}, one is needed", file=sys.stderr)
        return 1
    include, out = found[0].parent, Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    generator = f"# written by python3 -m model.records with the parameters of the model bench run in {argv[0]}"
    try:
        text = found[0].read_text()
        pairs = re.findall(r"\.(\w+)\(([^)]+)\)", text)
        if not pairs:
            raise RecordError(f"{found[0]} holds no parameters")
        (out / "parameters.csv").write_text("\n".join([generator, "name,value"] + [f"{name},{value}" for name, value in pairs]) + "\n")

        summary = [generator, "cload_f,t90_us,vout_final_v"]
        for cload, duration, step in STARTUP:
            trace, t90, final = startup_record(include, cload, duration, step)
            summary.append(f"{cload:g},{t90:.4f},{final:.5f}")
            keep = trace[:: max(1, len(trace) // 1000)]
            lines = [generator, "time_us,vout_v,skip"] + [f"{t:.4f},{v:.5f},{int(s)}" for t, v, s in keep]
            (out / f"startup_{cload * 1e12:.0f}pf.csv").write_text("\n".join(lines) + "\n")
            print(f"startup {cload:g} F: t90 {t90:.3f} us, final {final:.4f} V")
        (out / "startup.csv").write_text("\n".join(summary) + "\n")

        rows = [generator, "vin_v,iload_ua,transfers_per_half_period,clkg_edges_per_us,ripple_mv,vout_avg_v,iin_ua,periods"]
        for vin in DUTY_SUPPLIES:
            for load in DUTY_LOADS_UA:
                record = duty_record(include, vin, load)
                rows.append(f"{vin},{load},{record['transfers_per_half_period']:.4f},{record['clkg_edges_per_us']:.3f},"
                            f"{record['ripple_mv']:.2f},{record['vout_avg_v']:.5f},{record['iin_ua']:.3f},{record['periods']}")
                print(f"duty {vin} V {load} uA: {rows[-1]}")
        (out / "duty.csv").write_text("\n".join(rows) + "\n")
    except (RecordError, ValueError, OSError) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
