from pathlib import Path

import pytest

from measure import MeasureError
from measure.probe import instrument

NETLIST = (Path(__file__).parent / "cases" / "ccpump_netlist.spice").read_text()


def lines_of(text, cell="ccpump"):
    body = text[text.index(f".subckt {cell}"):]
    return body[:body.index(".ends")].split("\n")


def test_each_switch_gets_a_forward_probe():
    lines = lines_of(instrument(NETLIST))
    assert "xmna VA GA probe_mna PWA sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6" in lines
    assert "xmnb probe_mnb GB VB PWB sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6" in lines
    # forward is VIN into the plate for the nmos and the plate into VOUT for the pmos
    assert "vprobe_mna vin probe_mna 0" in lines
    assert "vprobe_mpb probe_mpb vout 0" in lines


def test_a_switch_drawn_as_two_devices_shares_one_probe():
    lines = lines_of(instrument(NETLIST))
    assert "xmpa VA VB probe_mpa NW sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=5" in lines
    assert "xmpa2 probe_mpa VB VA NW sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=5" in lines


def test_look_alikes_and_other_cells_are_left_alone():
    text = instrument(NETLIST)
    assert "xmn5 BX GA VIN VSS" in text
    assert "xmn VA GA VIN VSS" in lines_of(text, "other")[1]


def test_a_missing_switch_fails():
    with pytest.raises(MeasureError):
        instrument(NETLIST.replace("xmpb VB VA VOUT NW", "xmpb VB VA VOUTX NW"))
