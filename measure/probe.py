"""Runs a bench deck on a copy of $SIGNOFF_NETLIST in which a 0 V source sits in series with the outer
terminal of each main switch of ccpump, so that each switch's own current can be read with its sign.

usage: python3 -m measure.probe DECK
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError

# switch: (device, gate net, plate net, outer net); the probe reads positive in the forward direction
SWITCHES = {
    "mna": ("nfet_g5v0d10v5", "ga", "va", "vin"),
    "mnb": ("nfet_g5v0d10v5", "gb", "vb", "vin"),
    "mpa": ("pfet_g5v0d10v5", "vb", "va", "vout"),
    "mpb": ("pfet_g5v0d10v5", "va", "vb", "vout"),
}
PROBED_CELL = "ccpump"
INSTANCE_PATH = "xdut.xcore"
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector")


def instrument(netlist):
    """The netlist with a probe on each switch. Every device that matches a switch by its nets is probed,
    so a switch drawn as several devices is probed as one."""
    lines = netlist.split("\n")
    inside, found, extra = False, {name: 0 for name in SWITCHES}, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == PROBED_CELL
            continue
        if words[0].lower() == ".ends":
            if inside:
                extra_at = index
            inside = False
            continue
        if not inside or words[0][0].lower() != "x" or len(words) < 6:
            continue
        drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), words[5].lower()
        for name, (device, gate_net, plate, outer) in SWITCHES.items():
            if model.endswith(device) and gate == gate_net and {drain, source} == {plate, outer}:
                position = 1 if drain == outer else 3
                words[position] = f"probe_{name}"
                lines[index] = " ".join(words)
                found[name] += 1
    missing = [name for name, count in found.items() if not count]
    if missing:
        raise MeasureError(f"no device of {PROBED_CELL} matches the switch(es) {', '.join(missing)} by its nets")
    for name, (device, _, _, outer) in SWITCHES.items():
        ends = (outer, f"probe_{name}") if device.startswith("nfet") else (f"probe_{name}", outer)
        extra.append(f"vprobe_{name} {ends[0]} {ends[1]} 0")
    return "\n".join(lines[:extra_at] + extra + lines[extra_at:])


def deck_body(path):
    """The deck without its title and .end, with its own includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            line = f".include {(path.parent / match[1]).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    return body


def probe_vectors():
    names = [f"v.{INSTANCE_PATH}.vprobe_{name}" for name in SWITCHES]
    saves = ".control\nsave " + " ".join(f"i({name})" for name in names) + "\n.endc"
    lets = [f"let i{switch} = i({name})" for switch, name in zip(SWITCHES, names)]
    writes = ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lets) + \
        "\nwrdata switches.txt " + " ".join(f"i{switch}" for switch in SWITCHES) + "\n.endc"
    return saves, writes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as name:
        print(f"measure.probe: error: {name} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        (folder / "probed.spice").write_text(instrument(netlist))
    except MeasureError as error:
        print(f"measure.probe: error: {error}", file=sys.stderr)
        return 1
    saves, writes = probe_vectors()
    deck = folder / "run.sp"
    # the header comes last, since its .param lines must win over the deck's defaults
    deck.write_text("\n".join([f"* {argv[0]} with switch probes", ".include probed.spice", saves,
                               *deck_body(Path(argv[0]).resolve()), writes, f".include {header}", ".end", ""]))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if LOG_ERRORS.search(line)]
    if done.returncode or errors or not (folder / "switches.txt").is_file():
        print(f"measure.probe: error: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}); "
              f"see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
