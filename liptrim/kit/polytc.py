"""Poly resistor temperature drift"""

import argparse
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liptrim.kit import devices, spice
from liptrim.kit.project import ROOT

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
CARDS = ("older", "combined")
TNOM_C = 25.0
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
OLDER_LIBRARY = "sky130_fd_pr__model__linear.model.spice"
COMBINED_MODELS = Path("continuous") / "models_resistors.spice"
COMBINED_SHEET = Path("continuous") / "parameters_res_nom.spice"
BODY = "rbody"
HEADS = ("rend1", "rend2")

# The sign-off header sets corner_factor=1, so the sheet resistance of a passive corner is its base
# plus its full shift. Process variation (MC_PR_SWITCH) is left out.
CORNER_FACTOR = 1.0

# shape the check: one 0.35 um by 10 um resistor at 1 V, the bias of the design review's figures
CHECK_WIDTH_UM = 0.35
CHECK_LENGTH_UM = 10.0
CHECK_V = 1.0
CHECK_TEMPS = (-40.0, 25.0, 125.0)
CHECK_FOLDER = ROOT / "build" / "polytc"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINEAR = re.compile(rf"^\{{?\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*(\w+)\s*\}}?$")
PLAIN = re.compile(rf"^\{{?\s*({NUMBER})\s*\}}?$")
LENGTH = re.compile(r"(?<![\w.])l=(\S+)", re.IGNORECASE)


class CardError(RuntimeError):
    pass


@dataclass(frozen=True)
class Coefficients:
    tc1: float
    tc2: float
    where: str


@dataclass(frozen=True)
class Card:
    name: str
    body: Coefficients
    head: Coefficients
    offset_um: float
    sheet_ohms: float | None = None


def drift(coefficients, temp):
    """1 + tc1 dT + tc2 dT^2 about 25 C, exactly 1 there.

    Note that ngspice runs the older card's body about 27 C, not 25 C. Its tc1 and tc2 sit on a behavioural
    source, which takes ngspice's own nominal temperature whatever .option tnom says.
    """
    delta = temp - TNOM_C
    return 1.0 + coefficients.tc1 * delta + coefficients.tc2 * delta * delta


# read the kit's files

def logical_lines(path):
    """(lines, text) of every statement in a SPICE file, continuation lines joined on, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path} does not exist")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split(";")[0].split("$ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if found:
                found[-1] = [found[-1][0], number, f"{found[-1][2]} {text[1:]}"]
            continue
        found.append([number, number, text])
    return [(f"{first}" if first == last else f"{first}-{last}", text) for first, last, text in found]


def subcircuit(path, name):
    """The statements of one .subckt in a model file."""
    inside, found = False, []
    for number, text in logical_lines(path):
        words = text.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return found
        elif inside:
            found.append((number, text))
    raise CardError(f"{path} has no complete .subckt {name}")


def value(text, path, number, parameters):
    """A coefficient that is a number, or a number plus a multiple of a known parameter."""
    if match := PLAIN.match(text):
        return float(match[1])
    if match := LINEAR.match(text):
        constant, sign, slope, name = match.groups()
        if name.lower() not in parameters:
            raise CardError(f"{path}:{number} uses {name}, whose value is not known here")
        return float(constant) + (1 if sign == "+" else -1) * float(slope) * parameters[name.lower()]
    raise CardError(f"{path}:{number} has a coefficient that can't be read: {text!r}")


def assignment(text, name):
    """The text assigned to name in a statement, a braced expression kept whole."""
    match = re.search(rf"(?<![\w.]){name}\s*=\s*(\{{[^}}]*\}}|\S+)", text, re.IGNORECASE)
    return match[1] if match else None


def coefficients(path, statements, element, parameters):
    """tc1 and tc2 of one resistor, from its own line where it has them, else from its .model card."""
    lines = {text.split()[0].lower(): (number, text) for number, text in statements}
    if element not in lines:
        raise CardError(f"{path} has no element {element} in its {RESISTOR_MODEL}")
    number, text = lines[element]
    words = text.split()
    if assignment(text, "tc1") is None:
        model = words[3].lower() if len(words) > 3 and "=" not in words[3] else None
        cards = {text.split()[1].lower(): (line, text) for line, text in statements
                 if text.lower().startswith(".model") and len(text.split()) > 1}
        if model not in cards:
            raise CardError(f"{path}:{number} gives {element} no tc1 and no .model card that has one")
        number, text = cards[model]
    tc1, tc2, tnom = (assignment(text, name) for name in ("tc1", "tc2", "tnom"))
    if tc1 is None or tc2 is None:
        raise CardError(f"{path}:{number} gives {element} no tc1 or no tc2")
    if tnom is not None and value(tnom, path, number, parameters) != TNOM_C:
        raise CardError(f"{path}:{number} measures {element} from tnom {tnom}, not {TNOM_C:g} C")
    return Coefficients(value(tc1, path, number, parameters), value(tc2, path, number, parameters), f"{path}:{number}")


def length_offset(path, statements):
    """The length that the card takes off l to give the body's effective length."""
    for number, text in statements:
        if (found := assignment(text, "leff")) is not None:
            if match := re.fullmatch(rf"\{{\s*l\s*-\s*({NUMBER})\s*\}}", found):
                return float(match[1])
            raise CardError(f"{path}:{number} gives leff as {found}, not l minus a constant")
    raise CardError(f"{path} gives {RESISTOR_MODEL} no leff")


def read_card(name, path, parameters=None):
    """The body's and head's coefficients of one card's .subckt sky130_fd_pr__res_xhigh_po."""
    statements = subcircuit(path, RESISTOR_MODEL)
    parameters = {key.lower(): number for key, number in (parameters or {}).items()}
    body = coefficients(path, statements, BODY, parameters)
    heads = [coefficients(path, statements, head, parameters) for head in HEADS]
    if any((head.tc1, head.tc2) != (heads[0].tc1, heads[0].tc2) for head in heads):
        raise CardError(f"{path} gives the two heads of {RESISTOR_MODEL} different coefficients")
    return Card(name, body, heads[0], length_offset(path, statements), parameters.get(SHEET_PARAMETER))


def sheet_ohms(path):
    """The xhigh_po sheet resistance that a parameters_res file sets, at the header's corner_factor."""
    for number, text in logical_lines(path):
        words = text.split(None, 2)
        if len(words) == 3 and words[0].lower() == ".param" and words[1].split("=")[0].lower() == SHEET_PARAMETER:
            pattern = rf"=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
            if not (match := re.search(pattern, text, re.IGNORECASE)):
                raise CardError(f"{path}:{number} sets {SHEET_PARAMETER} in a form that can't be read")
            return float(match[1]) + CORNER_FACTOR * float(match[2])
    raise CardError(f"{path} does not set {SHEET_PARAMETER}")


def kit_files(kit=devices.KIT):
    """The older card (the one that ngspice's own library includes), the combined card, its sheet resistance
    and ngspice's own library."""
    combined = devices.check_kit(kit)
    ngspice = combined.parent / "ngspice"
    older = None
    for number, text in logical_lines(ngspice / OLDER_LIBRARY):
        words = text.split()
        if words[0].lower() == ".include" and len(words) > 1:
            included = Path(words[1].strip("\"'"))
            if included.name == f"{RESISTOR_MODEL}.model.spice":
                older = (ngspice / included).resolve()
    if older is None:
        raise CardError(f"{ngspice / OLDER_LIBRARY} includes no {RESISTOR_MODEL}.model.spice")
    return {"older": older, "combined": combined / COMBINED_MODELS, "sheet": combined / COMBINED_SHEET,
            "library": ngspice / "sky130.lib.spice"}


def load_card(card, models=None, sheet=None):
    """A card by name, from the kit's files unless others are given."""
    if card not in CARDS:
        raise CardError(f"unknown card {card!r}, not one of {', '.join(CARDS)}")
    if models is None or (card == "combined" and sheet is None):
        files = kit_files()
        models = models or files[card]
        sheet = sheet or files["sheet"]
    if card == "older":
        return read_card(card, models)
    return read_card(card, models, {SHEET_PARAMETER: sheet_ohms(sheet)})


# write the scaled netlist

def element_groups(lines):
    """Indices of the lines of each statement, its continuation lines with it."""
    groups = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and groups:
            groups[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            groups.append([index])
    return groups


def is_resistor(words):
    """Whether a statement is an instance of the xhigh_po subcircuit or one of its fixed-width wrappers."""
    if not words or words[0][0] not in "xX":
        return False
    nodes = [word for word in words[1:] if "=" not in word]
    return bool(nodes) and nodes[-1].lower().startswith(RESISTOR_MODEL)


def check_heads(card, simulated):
    """The heads keep their drift from the simulated card, so the chosen card must agree on it."""
    if (card.head.tc1, card.head.tc2) != (simulated.head.tc1, simulated.head.tc2):
        raise CardError(f"the {card.name} card gives the heads tc1 {card.head.tc1:g}, tc2 {card.head.tc2:g} "
                        f"({card.head.where}), but the simulated card applies tc1 {simulated.head.tc1:g}, "
                        f"tc2 {simulated.head.tc2:g} ({simulated.head.where}), which the netlist can't change")


def scaled_netlist(netlist, temp, card, target, simulated=None):
    """Copy a netlist with the body of every xhigh_po scaled by the card's drift at temp, and return the count.

    The combined card's body is a voltage-dependent resistor, which ngspice turns into a behavioural source
    that drops the tc1 and tc2 of its .model. Its heads are plain resistors and keep theirs. The body is
    proportional to l minus the card's offset, so that length is scaled instead. Note that the parasitic
    capacitance (l + 2.08 um long), the body's field-dependent term and its mismatch then follow the new
    length too.
    """
    netlist, target = Path(netlist), Path(target)
    if not netlist.is_file():
        raise CardError(f"no netlist at {netlist}")
    card = load_card(card) if isinstance(card, str) else card
    simulated = simulated or load_card("combined")
    check_heads(card, simulated)
    factor = drift(card.body, temp)
    if factor <= 0:
        raise CardError(f"the {card.name} card gives the body a factor of {factor:.4g} at {temp:g} C")

    # scale l of every resistor
    lines = netlist.read_text().splitlines(keepends=True)
    count = 0
    for group in element_groups(lines):
        words = " ".join(lines[index].strip().lstrip("+") for index in group).split()
        if not is_resistor(words):
            continue
        found = [(index, match) for index in group for match in LENGTH.finditer(lines[index])]
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0][1][1]):
            raise CardError(f"{netlist}:{group[0] + 1} gives {words[0]} no single l=<number>")
        index, match = found[0]
        length = float(match[1])
        if length <= simulated.offset_um:
            raise CardError(f"{netlist}:{index + 1} gives {words[0]} l={match[1]}, not longer than "
                            f"the card's offset of {simulated.offset_um:g} um")
        if factor != 1.0:
            scaled = simulated.offset_um + factor * (length - simulated.offset_um)
            lines[index] = f"{lines[index][:match.start(1)]}{scaled:.9g}{lines[index][match.end(1):]}"
        count += 1
    if not count:
        raise CardError(f"{netlist} has no {RESISTOR_MODEL} resistor")

    # write the copy
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {netlist} with every {RESISTOR_MODEL} body scaled by {factor:.6g} for {temp:g} C "
                      f"({card.name} card) by liptrim.polytc\n" + "".join(lines))
    return count


def header_includes(header):
    """The files that a corner header includes."""
    found = []
    for _, text in logical_lines(header):
        words = text.split()
        if words[0].lower() == ".include" and len(words) > 1:
            found.append(Path(header).parent / words[1].strip("\"'"))
    return found


def scaled_setting(setting, card):
    """The setting with its netlist replaced by a copy in its folder, scaled for its temperature.

    The combined card is read from the files that the corner header includes, so a high or low resistor
    corner gets its own sheet resistance and hence its own tc1.
    """
    included = header_includes(setting.header)
    models = [path for path in included if path.name == COMBINED_MODELS.name]
    sheets = [path for path in included if re.fullmatch(r"parameters_res_\w+\.spice", path.name)]
    if len(models) != 1 or len(sheets) != 1:
        raise CardError(f"{setting.header} does not include exactly one {COMBINED_MODELS.name} and one "
                        f"parameters_res file, so the combined card can't be found")
    simulated = load_card("combined", models[0], sheets[0])
    chosen = simulated if card == "combined" else load_card(card)
    target = setting.folder / "clamp_polytc.spice"
    count = scaled_netlist(setting.netlist, setting.temp, chosen, target, simulated)
    print(f"polytc: {count} {RESISTOR_MODEL} bodies scaled by {drift(chosen.body, setting.temp):.6g} for "
          f"{setting.temp:g} C ({card} card), netlist in {target}")
    return replace(setting, netlist=target)


# run the scaling check

def check_deck(title, library, netlist, instance, temp):
    lines = [f"* {title}", library]
    if netlist is not None:
        lines.append(f'.include "{netlist}"')
    lines += [f".temp {temp:g}", f"vbias a 0 {CHECK_V:g}", instance, ".control", "op",
              f"let r_ohm = {CHECK_V:g}/(-i(vbias))", "print r_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_resistance(deck, folder, name, temp):
    text = spice.run(deck, folder, name)
    found = spice.temperatures(text)
    if len(found) != 1 or abs(found[0] - temp) > 0.01:
        raise CardError(f"{name}: the log shows analyses at {found} C, not one at {temp:g} C")
    return spice.measures(text, ["r_ohm"])["r_ohm"]


def check(folder=CHECK_FOLDER, report=print):
    """One resistor under the combined models, scaled by each card, against the older models' own drift."""
    started = time.monotonic()
    folder = Path(folder)
    files = kit_files()
    cards = {name: load_card(name) for name in CARDS}
    for card in cards.values():
        report(f"check: {card.name} card, body tc1 {card.body.tc1:.6g} tc2 {card.body.tc2:.6g} ({card.body.where}), "
               f"head tc1 {card.head.tc1:.6g} tc2 {card.head.tc2:.6g} ({card.head.where})")
    report(f"check: combined sheet resistance {cards['combined'].sheet_ohms:g} Ohm/sq ({files['sheet']})")

    # write the one-resistor netlist
    folder.mkdir(parents=True, exist_ok=True)
    single = folder / "single.spice"
    single.write_text(f"* one {RESISTOR_MODEL}, {CHECK_WIDTH_UM:g} um by {CHECK_LENGTH_UM:g} um\n"
                      f".subckt clamp r0 r1 sub\n"
                      f"x1 r0 r1 sub {RESISTOR_MODEL}_0p35 l={CHECK_LENGTH_UM:g}\n.ends clamp\n")
    combined = devices.header(devices.KIT, "tt")
    older = f'.lib "{files["library"]}" tt'
    rows = {}
    for temp in CHECK_TEMPS:
        report(f"check: {temp:g} C, combined models unscaled")
        rows[("unscaled", temp)] = check_resistance(
            check_deck(f"unscaled at {temp:g} C", combined, single, "xdut a 0 0 clamp", temp),
            folder, f"unscaled_{temp:g}", temp)
        for name, card in cards.items():
            copy = folder / f"single_{name}_{temp:g}.spice"
            scaled_netlist(single, temp, card, copy, cards["combined"])
            report(f"check: {temp:g} C, combined models scaled by the {name} card ({drift(card.body, temp):.6g})")
            rows[(f"scaled {name}", temp)] = check_resistance(
                check_deck(f"{name} card at {temp:g} C", combined, copy, "xdut a 0 0 clamp", temp),
                folder, f"scaled_{name}_{temp:g}", temp)
        report(f"check: {temp:g} C, older models, {RESISTOR_MODEL} w={CHECK_WIDTH_UM:g}")
        rows[("older", temp)] = check_resistance(
            check_deck(f"older models at {temp:g} C", older, None,
                       f"x1 a 0 0 {RESISTOR_MODEL} w={CHECK_WIDTH_UM:g} l={CHECK_LENGTH_UM:g}", temp),
            folder, f"older_{temp:g}", temp)
        # The older models' fixed-width wrapper calls another card (res_xhigh_po__base), so run it too
        report(f"check: {temp:g} C, older models, {RESISTOR_MODEL}_0p35")
        rows[("older 0p35", temp)] = check_resistance(
            check_deck(f"older models 0p35 at {temp:g} C", older, None,
                       f"x1 a 0 0 {RESISTOR_MODEL}_0p35 l={CHECK_LENGTH_UM:g}", temp),
            folder, f"older_0p35_{temp:g}", temp)

    # the copies at 25 C must read exactly as the original
    if any(rows[(f"scaled {name}", TNOM_C)] != rows[("unscaled", TNOM_C)] for name in CARDS):
        raise CardError(f"a copy scaled at {TNOM_C:g} C does not read as the original, see {folder}")

    # print the table
    kinds = ("unscaled", "scaled combined", "scaled older", "older", "older 0p35")
    report(f"check: resistance in kOhm at {CHECK_V:g} V")
    report(f"{'temp':>6} " + " ".join(f"{kind:>16}" for kind in kinds))
    for temp in CHECK_TEMPS:
        report(f"{temp:6g} " + " ".join(f"{rows[(kind, temp)] / 1e3:16.3f}" for kind in kinds))
    report("check: change from 25 C in percent")
    for temp in CHECK_TEMPS:
        report(f"{temp:6g} " + " ".join(f"{100 * (rows[(kind, temp)] / rows[(kind, 25.0)] - 1):16.2f}" for kind in kinds))
    report("check: scaled against the older models in percent")
    for temp in CHECK_TEMPS:
        report(f"{temp:6g} " + " ".join(f"{100 * (rows[(f'scaled {name}', temp)] / rows[('older', temp)] - 1):16.2f}"
                                         for name in ("combined", "older")))
    report(f"check: done in {time.monotonic() - started:.1f} s")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.kit.polytc", description="poly resistor temperature drift")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cards", help="print the xhigh_po coefficients of both cards")
    commands.add_parser("check", help="compare a scaled resistor with the older models at -40, 25 and 125 C")
    scale = commands.add_parser("scale", help="write a netlist copy scaled for one temperature")
    scale.add_argument("netlist", type=Path)
    scale.add_argument("temp", type=float)
    scale.add_argument("target", type=Path)
    scale.add_argument("--card", choices=CARDS, default="combined")
    args = parser.parse_args(argv)
    try:
        if args.command == "cards":
            for name in CARDS:
                card = load_card(name)
                for part in ("body", "head"):
                    found = getattr(card, part)
                    print(f"{name} {part}: tc1 = {found.tc1:.6g}, tc2 = {found.tc2:.6g} ({found.where})")
        elif args.command == "check":
            check()
        else:
            count = scaled_netlist(args.netlist, args.temp, args.card, args.target)
            print(f"polytc: {count} {RESISTOR_MODEL} bodies scaled, copy in {args.target}")
    except (CardError, devices.TableError, spice.SpiceError) as error:
        print(f"polytc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
