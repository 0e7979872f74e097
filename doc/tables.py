"""Writes doc/results.rst, the datasheet's tables, from the output folder of one sign-off run.

usage: python3 doc/tables.py build/signoff/withy_pump RUN_NAME [doc/results.rst]
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")

# where the carriers of a forward-biased junction go
CARRIERS = {
    ("pwa", "va"): "n+ plate in the isolated p-well; electrons collected by the deep n-well at VIN",
    ("pwb", "vb"): "n+ plate in the isolated p-well; electrons collected by the deep n-well at VIN",
    ("pwa", "vin"): "p-well over the deep n-well; holes collected by the substrate",
    ("pwb", "vin"): "p-well over the deep n-well; holes collected by the substrate",
    ("vss", "ga"): "n+ in the substrate; electrons into the substrate",
    ("vss", "gb"): "n+ in the substrate; electrons into the substrate",
    ("vss", "bx"): "n+ in the substrate; electrons into the substrate",
    ("vss", "by"): "n+ in the substrate; electrons into the substrate",
    ("vss", "bza"): "n+ in the substrate; electrons into the substrate",
    ("vss", "bzb"): "n+ in the substrate; electrons into the substrate",
    ("va", "nw"): "p+ in NW; holes collected by the substrate",
    ("vb", "nw"): "p+ in NW; holes collected by the substrate",
    ("vout", "nw"): "p+ in NW; holes collected by the substrate",
    ("bx", "nw"): "p+ in NW; holes collected by the substrate",
    ("by", "nw"): "p+ in NW; holes collected by the substrate",
}

# the model bench's VOUT loss terms, in mV at 1.62 V and 100 uA
LOSS_TERMS = [
    ("loss_capacitor_mv", "capacitors' output resistance, 1/(2fC)"),
    ("loss_switch_mv", "switch resistance, recharge and transfer loops"),
    ("loss_residual_mv", "fit residual of the output resistance"),
    ("loss_top_plate_mv", "top-plate parasitics"),
    ("loss_reversion_mv", "reversion"),
    ("loss_other_mv", "rest of the no-load intercept"),
    ("regulated_offset_mv", "comparator offset, on the regulated level"),
]


def figures(log):
    """Every 'name = number' line of a run log; a later line overrides an earlier one."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_figures(run, bench):
    """The figures that a bench's deck and its post printed at each corner."""
    found = {}
    for corner in CORNERS:
        # a run folder is named by its corner, then by its row's settings (tt_iload_100u_vdd_1.62)
        folders = [folder for folder in sorted((run / "spec" / bench).glob(f"{corner}*"))
                   if (folder.name == corner or folder.name.startswith(corner + "_")) and "_sample_" not in folder.name]
        if len(folders) > 1:
            raise SystemExit(f"{bench} has more than one run at {corner}: {', '.join(folder.name for folder in folders)}")
        if folders:
            logs = [folders[0] / name for name in ("run.log", "post.log", "command.log") if (folders[0] / name).is_file()]
            found[corner] = {name: value for log in logs for name, value in figures(log).items()}
    return found


def limits():
    rows = {}
    for path in [Path("signoff/withy_pump.limits.toml"), Path("signoff/withy_pump.toml")]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f"at least {row['min']:g}")
            if "max" in row:
                bound.append(f"at most {row['max']:g}")
            rows[row["name"]] = (", ".join(bound), row.get("unit", ""), row.get("stretch", False))
    return rows


def table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def rows_section(run):
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    bounds = limits()
    body = []
    for name, by_corner in values.items():
        bound, unit, stretch = bounds.get(name, ("", "", False))
        cells = []
        for corner in CORNERS:
            entries = [(where, value) for where, value in by_corner.items() if where.split()[0] == corner]
            numbers = [value for _, value in entries]
            if len(numbers) > 1:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)")
            else:
                cells.append(f"{numbers[0]:.4g}" if numbers else "")
        body.append([f"{name}{' (stretch)' if stretch else ''}", f"{bound} {unit}".strip(), *cells])
    return ["Rows at every corner", "--------------------", ""] + table(["Row", "Limit", *CORNERS], body)


def junction_section(run):
    found = bench_figures(run, "startup")
    if not found:
        raise SystemExit("no startup run logs in the run folder")
    body = []
    for (anode, cathode), carriers in CARRIERS.items():
        cells = []
        for corner in CORNERS:
            corner_figures = found.get(corner, {})
            worst = corner_figures.get(f"junction_{anode}_{cathode}_mv")
            above = corner_figures.get(f"junction_{anode}_{cathode}_above_ns")
            if worst is None or above is None:
                raise SystemExit(f"startup at {corner} printed no figures for the junction {anode} to {cathode}")
            cells.append(f"{worst:.0f} mV, {above:.1f} ns")
        body.append([f"{anode.upper()} to {cathode.upper()}", *cells, carriers])
    return ["Power-up junctions", "------------------", ""] + table(["Junction", *CORNERS, "Carriers"], body)


def loss_section(run):
    found = bench_figures(run, "model")
    if not found:
        raise SystemExit("no model run logs in the run folder")
    body = []
    for name, label in LOSS_TERMS:
        cells = []
        for corner in CORNERS:
            if name not in found.get(corner, {}):
                raise SystemExit(f"the model bench at {corner} printed no {name}")
            cells.append(f"{found[corner][name]:.2f}")
        body.append([label, *cells])
    return ["VOUT loss split", "---------------", ""] + table(["Loss (mV)", *CORNERS], body)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    run, name = Path(argv[0]), argv[1]
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/results.rst")
    lines = [f".. written by doc/tables.py from the sign-off output of {name}; do not edit", ""]
    for section in (rows_section, loss_section, junction_section):
        lines += section(run)
    output.write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
