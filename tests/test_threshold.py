from pathlib import Path

import pytest

import steady
import threshold

ROOT = Path(__file__).resolve().parent.parent


def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(body)
    return str(path)


def test_an_extracted_core_replaces_the_deck_copy_and_its_gate_name(tmp_path):
    cells = netlist(tmp_path, ".subckt hs_diode VIN VOUT VAUX VCTL VSS IB EN\nX10 VOUT x2_gate VIN VOUT sg13_hv_pmos\n.ends\n")
    text = threshold.deck_text(ROOT / "bench" / "threshold_hs.sp", "header.spice", cells)
    assert text.splitlines()[1:3] == [".include header.spice", f".include {cells}"]
    assert "spice/hs_diode.spice" not in text
    assert f".include {ROOT / 'build' / 'xschem' / 'bias.spice'}" in text
    assert "v(xdut.x2_gate)" in text and "xdut.x2.gate" not in text


def test_a_schematic_core_keeps_its_gate_name_and_drops_the_given_bias(tmp_path):
    cells = netlist(tmp_path, ".subckt bias VCTL VSS IB1 IB2 READY\n.ends\n.subckt hs_diode VIN VOUT VAUX VCTL VSS IB EN\n"
                              "x2 VAUX VSS on EN VIN VOUT closed switch_hs\n.ends\n")
    text = threshold.deck_text(ROOT / "bench" / "threshold_hs.sp", "header.spice", cells)
    assert "bias.spice" not in text
    assert "v(xdut.x2.gate)" in text


def test_a_deck_without_its_transient_line_is_refused(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.control\ntran 1u 1m\n.endc\n.end\n")
    with pytest.raises(steady.SimulationError):
        threshold.deck_text(deck, "header.spice", netlist(tmp_path, ""))
