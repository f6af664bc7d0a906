"""Poly resistor drift tests"""

import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from liptrim.clamp.benches import settings
from liptrim.kit import polytc, spice

CASES = Path(__file__).resolve().parents[1] / "cases" / "polytc"
MODELS = CASES / "models_resistors.spice"
SHEET = CASES / "parameters_res_nom.spice"
CLAMP = CASES / "clamp.spice"


def standin(card):
    if card == "combined":
        return polytc.load_card("combined", MODELS, SHEET)
    return polytc.load_card("older", CASES / "older.model.spice")


def lengths(path):
    return [float(value) for value in re.findall(r"\bl=(\S+)", Path(path).read_text())]


# read the cards

def test_standin_cards_read_from_their_files():
    print("coefficients of both stand-in cards")
    combined, older = standin("combined"), standin("older")
    assert combined.sheet_ohms == 2000.0
    assert (combined.body.tc1, combined.body.tc2) == (pytest.approx(-2.0e-3), 3e-6)
    assert (older.body.tc1, older.body.tc2) == (-1.5e-3, 2e-6)
    for card in (combined, older):
        assert (card.head.tc1, card.head.tc2) == (-4e-4, -1e-5)
        assert card.offset_um == 0.06
    assert combined.body.where == f"{MODELS}:10"
    assert older.body.where == f"{CASES / 'older.model.spice'}:11-13"


def test_kit_cards_read_from_the_kit():
    print("coefficients of both cards from the kit under PDK_ROOT")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    combined, older = polytc.load_card("combined"), polytc.load_card("older")
    assert combined.sheet_ohms == 2000.0
    assert (combined.body.tc1, combined.body.tc2) == (pytest.approx(-2.47e-3), 2.7e-6)
    assert (older.body.tc1, older.body.tc2) == (-1.47e-3, 2.7e-6)
    for card in (combined, older):
        assert (card.head.tc1, card.head.tc2) == (-4.3e-4, -1.3e-5)


# check the factor against the hand figures

def test_factor_is_exactly_one_at_25_c():
    print("factor of both cards at 25 C")
    for card in ("combined", "older"):
        assert polytc.drift(standin(card).body, 25.0) == 1.0


def test_standin_factor_at_hot_and_cold():
    print("stand-in factors at 125 C and -40 C")

    # combined: tc1 = -1.0e-3 - 5e-7 * 2000 = -2.0e-3, tc2 = 3e-6
    combined = standin("combined").body
    assert polytc.drift(combined, 125.0) == pytest.approx(1 - 2.0e-3 * 100 + 3e-6 * 100 ** 2)
    assert polytc.drift(combined, 125.0) == pytest.approx(0.83)
    assert polytc.drift(combined, -40.0) == pytest.approx(1.142675)

    # older: tc1 = -1.5e-3, tc2 = 2e-6
    older = standin("older").body
    assert polytc.drift(older, 125.0) == pytest.approx(0.87)
    assert polytc.drift(older, -40.0) == pytest.approx(1.10595)


def test_kit_factor_at_hot_and_cold():
    print("kit factors at 125 C and -40 C")

    # combined: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6
    combined = polytc.load_card("combined").body
    assert polytc.drift(combined, 125.0) == pytest.approx(0.78)
    assert polytc.drift(combined, -40.0) == pytest.approx(1.1719575)

    # older: tc1 = -1.47e-3, tc2 = 2.7e-6
    older = polytc.load_card("older").body
    assert polytc.drift(older, 125.0) == pytest.approx(0.88)
    assert polytc.drift(older, -40.0) == pytest.approx(1.1069575)


# scale the netlist

def test_copy_at_25_c_is_unchanged(tmp_path):
    print("stand-in clamp scaled at 25 C")
    card = standin("combined")
    target = tmp_path / "clamp_25.spice"
    assert polytc.scaled_netlist(CLAMP, 25.0, card, target, card) == 2
    title, *rest = target.read_text().splitlines(keepends=True)
    assert title.startswith("* ")
    assert "".join(rest) == CLAMP.read_text()


def test_copy_at_125_c_scales_each_body(tmp_path):
    print("stand-in clamp scaled at 125 C")
    card = standin("combined")
    target = tmp_path / "clamp_125.spice"
    assert polytc.scaled_netlist(CLAMP, 125.0, card, target, card) == 2

    # the body length l - 0.06 shrinks by 0.83, the parasitic resistor is left alone
    assert lengths(target) == pytest.approx([0.06 + 0.83 * (14.08 - 0.06), 0.06 + 0.83 * (9.68 - 0.06)])
    assert "Rw0 tap vss 23.5" in target.read_text()


def test_netlist_without_resistor_fails(tmp_path):
    print("stand-in clamp without a poly resistor")
    card = standin("combined")
    with pytest.raises(polytc.CardError, match="no sky130_fd_pr__res_xhigh_po"):
        polytc.scaled_netlist(CASES / "clamp_no_resistor.spice", 125.0, card, tmp_path / "copy.spice", card)


def test_resistor_without_length_fails(tmp_path):
    print("stand-in clamp whose resistor has no l")
    netlist = tmp_path / "clamp.spice"
    netlist.write_text(CLAMP.read_text().replace("+ l=9.68", "+ mult=1"))
    card = standin("combined")
    with pytest.raises(polytc.CardError, match="no single l="):
        polytc.scaled_netlist(netlist, 125.0, card, tmp_path / "copy.spice", card)


def test_heads_that_disagree_fail(tmp_path):
    print("a card whose heads differ from the simulated card's")
    simulated = standin("combined")
    card = dataclasses.replace(simulated, name="other", head=polytc.Coefficients(-1e-3, 0.0, "made up"))
    with pytest.raises(polytc.CardError, match="heads"):
        polytc.scaled_netlist(CLAMP, 125.0, card, tmp_path / "copy.spice", simulated)


# refuse unreadable cards

def test_garbled_model_file_fails():
    print("stand-in card with an unreadable tc1")
    with pytest.raises(polytc.CardError, match=re.escape(f"{CASES / 'garbled.spice'}:8")):
        polytc.load_card("combined", CASES / "garbled.spice", SHEET)


def test_missing_model_file_fails(tmp_path):
    print("card file that does not exist")
    with pytest.raises(polytc.CardError, match=re.escape(str(tmp_path / "none.spice"))):
        polytc.load_card("older", tmp_path / "none.spice")


def test_sheet_file_without_parameter_fails():
    print("sheet file that sets no sheet resistance")
    with pytest.raises(polytc.CardError, match=re.escape(f"{CLAMP} does not set")):
        polytc.load_card("combined", MODELS, CLAMP)


def test_unknown_card_fails():
    with pytest.raises(polytc.CardError, match="unknown card"):
        polytc.load_card("newest", MODELS, SHEET)


def test_wrong_kit_fails():
    with pytest.raises(polytc.devices.TableError, match="nokit"):
        polytc.kit_files("nokit")


# hand the bench a scaled setting

def test_scaled_setting_reads_header(tmp_path):
    print("setting at 125 C whose header includes the stand-in card")
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in corner\n.include {MODELS}\n.include {SHEET}\n.temp 125\n")
    setting = settings.Setting(header, CLAMP, tmp_path / "run", "tt", 125.0, 3.3)
    scaled = polytc.scaled_setting(setting, "combined")
    assert scaled.netlist == tmp_path / "run" / "clamp_polytc.spice"
    assert scaled.header == header and scaled.temp == 125.0
    assert lengths(scaled.netlist)[0] == pytest.approx(0.06 + 0.83 * (14.08 - 0.06))


def test_scaled_setting_without_card_in_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in corner\n.include {SHEET}\n")
    setting = settings.Setting(header, CLAMP, tmp_path / "run", "tt", 125.0, 3.3)
    with pytest.raises(polytc.CardError, match="combined card can't be found"):
        polytc.scaled_setting(setting, "combined")


# run the scaled copy in ngspice

def body_deck(netlist, temp):
    return "\n".join([f"* stand-in body at {temp:g} C", f".include {SHEET}", f".include {MODELS}",
                      f".include {netlist}", ".param corner_factor=1 process_mc_factor=1 MC_PR_SWITCH=0",
                      f".temp {temp:g}", "vbias a 0 0.01", "xdut a 0 clamp", ".control", "op",
                      "let body_ohm = (v(xdut.x0.x0.t1) - v(xdut.x0.x0.t2)) / (-i(vbias))",
                      "let head_ohm = (v(a) - v(xdut.x0.x0.t1)) / (-i(vbias))", "print body_ohm", "print head_ohm",
                      ".endc", ".end"]) + "\n"


def test_ngspice_honours_scaled_body(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    card = standin("combined")
    polytc.scaled_netlist(CLAMP, 125.0, card, tmp_path / "scaled.spice", card)
    figures = {}
    for name, netlist in (("original", CLAMP), ("scaled", tmp_path / "scaled.spice")):
        print(f"ngspice on the {name} stand-in clamp at 125 C")
        text = spice.run(body_deck(netlist, 125.0), tmp_path, name)
        settings.check_analyses(text, 125.0, runs=1)
        figures[name] = spice.measures(text, ["body_ohm", "head_ohm"])

    # the behavioural body has no drift of its own, and the head keeps its .model drift
    assert figures["original"]["body_ohm"] == pytest.approx(2000 * (14.08 - 0.06) / 0.35, rel=1e-4)
    assert figures["scaled"]["body_ohm"] == pytest.approx(0.83 * figures["original"]["body_ohm"], rel=1e-4)
    assert figures["scaled"]["head_ohm"] == pytest.approx(figures["original"]["head_ohm"], rel=1e-9)
    assert figures["original"]["head_ohm"] == pytest.approx(100 * (1 - 4e-4 * 100 - 1e-5 * 100 ** 2), rel=1e-6)
