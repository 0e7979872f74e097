"""The model bench: block runs give the pump model its parameters at the corner, then the model and the
whole circuit run unregulated at the row's supply and load, and both steady levels are printed.

usage: python3 -m model.bench
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, figures
from measure.probe import LOG_ERRORS, deck_body, instrument
from measure.waves import average, read
from . import fit

ROOT = Path(__file__).resolve().parent.parent
CORE_LOADS = (20e-6, 60e-6)
CLOAD = 500e-12
FIT_FROM = 0.4e-6
UNREG_CYCLES = 10
CORE_NODES = ["vin", "vout", "clkg", "pa1", "pb1", "ga", "gb", "va", "vb", "iin", "isink", "imna", "imnb", "impa", "impb"]
COMPARATOR_FIGURES = ["delay_rise_ns", "delay_fall_ns", "ivin_ua", "offset_uv"]


class BenchError(Exception):
    pass


def ngspice(folder, name, netlist, body, header, extra=()):
    """Runs one deck made of the netlist, the body, extra lines and the corner's header."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* model bench: {name}", f".include {netlist}", *body, *extra,
                               f".include {header}", ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line for line in text.split("\n") if LOG_ERRORS.search(line)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed in {name} ({errors[0] if errors else f'exit {done.returncode}'}); see {log}")
    return text


def core_runs(folder, netlist, header, vdd):
    runs, constants, reversions, boosts = [], [], [], []
    for load in CORE_LOADS:
        name = f"core_{round(load * 1e6)}u"
        start = 2 * vdd * 0.99 - 1.8e3 * load
        ngspice(folder, name, netlist, deck_body(ROOT / "model" / "core.sp"), header,
                [f".param core_load={load:g} vout_start={start:.4f}"])
        (folder / "core.txt").rename(folder / f"{name}.txt")
        waves = read(folder / f"{name}.txt", CORE_NODES)
        means = fit.cycle_means(waves, FIT_FROM, ["vout", "isink", "iin"])
        runs.append(means)
        constants.append(fit.loop_constants(waves, FIT_FROM))
        boosts.append(fit.boost_ratio(waves, FIT_FROM))
        begin, end = means["time"][0] - fit.HALF_PERIOD, means["time"][-1] + fit.HALF_PERIOD
        reversions.append(fit.reversion(waves, begin, end))
    # At the light load the rail sits near its open-circuit level: the slow tail of each transfer
    # carries much of the packet, and the boosted plate dips below VOUT as MPA turns on. The loops
    # and the reversion are read at the highest load alone.
    return runs, constants[-1], float(np.mean(boosts)), reversions[-1]


def block_runs(folder, netlist, header):
    """Capacitance of each flying-capacitor unit, and the divider at 3 V."""
    text = netlist.read_text()
    units, coupling = fit.flying_units(text)
    shapes = sorted({(w, l) for _, w, l in units})
    body = [f"xunit{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}" for index, (w, l) in enumerate(shapes)]
    body += ["vdivider top 0 3.0", "xdivider top tap 0 divider", ".control", "op"]
    body += [f"print @c.xunit{index}.c1[capacitance]" for index in range(len(shapes))]
    body += ["print v(tap)", "print i(vdivider)", ".endc"]
    log = ngspice(folder, "blocks", netlist, body, header)
    unit_c = {}
    for index, shape in enumerate(shapes):
        found = re.findall(rf"(?mi)^\s*@c\.xunit{index}\.c1\[capacitance\]\s*=\s*{fit.NUMBER}", log)
        if len(found) != 1:
            raise BenchError(f"the capacitance of unit {index} is not printed once in blocks.log")
        unit_c[shape] = float(found[0])
    cfly = sum(count * unit_c[(w, l)] for count, w, l in units) + coupling
    tap = re.findall(rf"(?mi)^\s*v\(tap\)\s*=\s*{fit.NUMBER}", log)
    current = re.findall(rf"(?mi)^\s*i\(vdivider\)\s*=\s*{fit.NUMBER}", log)
    if len(tap) != 1 or len(current) != 1:
        raise BenchError("the divider's tap or current is not printed once in blocks.log")
    rdiv = 3.0 / -float(current[0])
    if not 1e5 < rdiv < 1e7:
        raise BenchError(f"the divider reads {rdiv:.4g} ohm")
    return cfly, float(tap[0]) / 3.0, rdiv, bottom_capacitance(text)


def bottom_capacitance(text):
    """Wiring and extracted capacitance from a bottom plate to the supplies: ccpump's PA1 and the
    driver's output."""
    total = 0.0
    for cell, net in (("ccpump", "pa1"), ("driver", "out")):
        inside = False
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == cell
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0].lower() == "c" and len(words) > 3:
                nets = {words[1].lower(), words[2].lower()}
                if net in nets and nets - {net} <= {"vss", "vin", "0"} and len(nets) == 2:
                    total += fit.spice_number(words[3])
    return total


def comparator_run(folder, netlist, header):
    log = ngspice(folder, "comparator", netlist, deck_body(ROOT / "benches" / "comparator.sp"), header)
    return fit.printed(log, COMPARATOR_FIGURES)


def model_parameters(core, loops, boost, reversion, blocks, comparator, vdd):
    runs_fit = fit.output_resistance(core, CLOAD)
    cfly, ratio, rdiv, cbottom = blocks
    ctop = cfly * (1 / boost - 1)
    r_recharge = loops["tau_recharge"] / cfly
    r_transfer = loops["tau_transfer"] / (cfly * CLOAD / (cfly + CLOAD))
    rout_arch = fit.architecture_rout(cfly, CLOAD, r_recharge, r_transfer, loops["t_recharge"], loops["t_transfer"])
    # the model's transfer loses the reversed share, so its own resistance is that much lower
    rout_model = runs_fit["rout"] * (1 - reversion)
    level = float(np.mean([np.mean(means["vout"]) for means in core]))
    frequency = 0.5 / fit.HALF_PERIOD
    q_fixed = runs_fit["iin_overhead"] / (2 * frequency)
    parameters = {
        "cfly": cfly,
        "ctop": ctop,
        "cbottom": cbottom,
        "r_recharge": r_recharge,
        "r_transfer": r_transfer,
        "t_recharge": loops["t_recharge"],
        "t_transfer": loops["t_transfer"],
        "r_residual": rout_model - rout_arch,
        "vdrop": vdd * (1 + boost) - runs_fit["voc"],
        "reversion": reversion,
        "q_drive": q_fixed - cbottom * vdd - ctop * (level - vdd),
        "rdiv": rdiv,
        "ratio": ratio,
        "offset": comparator["offset_uv"] * 1e-6,
        "delay_rise": comparator["delay_rise_ns"] * 1e-9,
        "delay_fall": comparator["delay_fall_ns"] * 1e-9,
        "i_comparator": comparator["ivin_ua"] * 1e-6,
    }
    derived = {"voc": runs_fit["voc"], "rout": runs_fit["rout"], "rout_arch": rout_arch, "iin_gain": runs_fit["iin_gain"],
               "iin_overhead": runs_fit["iin_overhead"], "tau_recharge": loops["tau_recharge"],
               "tau_transfer": loops["tau_transfer"], "boost": boost}
    return parameters, derived


def write_parameters(path, parameters):
    items = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    path.write_text(f"`define MODEL_PARAMETERS {items}\n")


def model_run(folder, parameters, vdd, load):
    write_parameters(folder / "model_parameters.svh", parameters)
    (folder / "model_supply.svh").write_text(f"`define MODEL_VIN {vdd:.9g}\n`define MODEL_ILOAD {load:.9g}\n")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                            str(ROOT / "rtl" / "skipctl.sv"), str(ROOT / "model" / "withy_pump.sv"),
                            str(ROOT / "model" / "unreg_tb.sv")], capture_output=True, text=True)
    if build.returncode or build.stderr.strip():
        raise BenchError(f"iverilog failed: {(build.stderr or build.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")
    return fit.printed(done.stdout, ["model_vout_avg", "model_vout_min"])


def transistor_run(folder, netlist, header):
    ngspice(folder, "unreg", netlist, deck_body(ROOT / "benches" / "unreg.sp"), header)
    waves = read(folder / "waves.txt", ["clk", "vout", "clkg"])
    vout_min, cycles = figures.unregulated_vout_min(waves, cycles_kept=UNREG_CYCLES)
    figures.check_every_half_period(waves, cycles[0][0], cycles[-1][1])
    return average(waves.time, waves["vout"], cycles[0][0], cycles[-1][1]), vout_min


def loss_split(parameters, derived, vdd, load):
    """VOUT below 2 VIN, in mV, by cause, at the row's supply and load. The switch term is what the
    loop formula adds to the capacitors' own 1 / (2fC), and the residual is the measured output
    resistance less the formula's."""
    frequency = 0.5 / fit.HALF_PERIOD
    current = load + 3.0 / parameters["rdiv"]
    r_cap = 1 / (2 * frequency * parameters["cfly"])
    return {
        "loss_capacitor_mv": 1e3 * r_cap * current,
        "loss_switch_mv": 1e3 * (derived["rout_arch"] - r_cap) * current,
        "loss_residual_mv": 1e3 * parameters["r_residual"] * current,
        "loss_top_plate_mv": 1e3 * vdd * (1 - derived["boost"]),
        "loss_reversion_mv": 1e3 * derived["rout"] * parameters["reversion"] * current,
        "loss_other_mv": 1e3 * parameters["vdrop"],
        "regulated_offset_mv": 1e3 * parameters["offset"] / parameters["ratio"],
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        load = fit.spice_number(os.environ["SIGNOFF_ILOAD"])
    except KeyError as name:
        print(f"model.bench: error: {name} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        probed = folder / "probed.spice"
        probed.write_text(instrument(netlist.read_text()))
        core, loops, boost, reversion = core_runs(folder, probed, header, vdd)
        blocks = block_runs(folder, netlist, header)
        comparator = comparator_run(folder, netlist, header)
        parameters, derived = model_parameters(core, loops, boost, reversion, blocks, comparator, vdd)
        model = model_run(folder, parameters, vdd, load)
        vout_avg, vout_min = transistor_run(folder, netlist, header)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1

    figures_out = {
        "vout_model": model["model_vout_avg"],
        "vout_transistors": vout_avg,
        "vout_error_mv": 1e3 * abs(model["model_vout_avg"] - vout_avg),
        "vout_min_model": model["model_vout_min"],
        "vout_min_transistors": vout_min,
        "cfly_pf": 1e12 * parameters["cfly"],
        "ctop_pf": 1e12 * parameters["ctop"],
        "cbottom_pf": 1e12 * parameters["cbottom"],
        "boost_ratio": derived["boost"],
        "voc_v": derived["voc"],
        "rout_ohm": derived["rout"],
        "rout_arch_ohm": derived["rout_arch"],
        "r_residual_ohm": parameters["r_residual"],
        "r_recharge_ohm": parameters["r_recharge"],
        "r_transfer_ohm": parameters["r_transfer"],
        "tau_recharge_ns": 1e9 * derived["tau_recharge"],
        "tau_transfer_ns": 1e9 * derived["tau_transfer"],
        "t_recharge_ns": 1e9 * parameters["t_recharge"],
        "t_transfer_ns": 1e9 * parameters["t_transfer"],
        "vdrop_mv": 1e3 * parameters["vdrop"],
        "reversion_pct": 100 * parameters["reversion"],
        "iin_gain": derived["iin_gain"],
        "iin_overhead_ua": 1e6 * derived["iin_overhead"],
        "q_drive_pc": 1e12 * parameters["q_drive"],
        "rdiv_mohm": 1e-6 * parameters["rdiv"],
        "divider_ratio": parameters["ratio"],
        "offset_mv": 1e3 * parameters["offset"],
        "delay_rise_ns": 1e9 * parameters["delay_rise"],
        "delay_fall_ns": 1e9 * parameters["delay_fall"],
        "i_comparator_ua": 1e6 * parameters["i_comparator"],
    }
    figures_out.update(loss_split(parameters, derived, vdd, load))
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
