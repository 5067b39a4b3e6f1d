"""Temperature-corrected res_xhigh_po"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from veralo import tech

DEVICE = "sky130_fd_pr__res_xhigh_po"
CORRECTED = "veralo_res_xhigh_po_tc"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
MODELS = "continuous/models_resistors.spice"
WRAPPERS = "rescap/sky130_fd_pr__model__res.model.spice"
OUTPUT = f"{CORRECTED}.spice"

# ngspice refers instance tc1 and tc2 to its own tnom, which a deck's .options tnom can move
NGSPICE_TNOM = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ResistorModelError(RuntimeError):
    """A kit model file that is missing or not in the form the correction expects."""


@dataclass(frozen=True)
class BodyCard:
    """The body's temperature terms on the kit card, with tc1 = offset + slope * sheet."""
    offset: float
    slope: float
    tc2: float
    tnom: float
    tc1_text: str
    tc2_text: str

    def tc1(self, sheet):
        return self.offset + self.slope * sheet

    def factor(self, temperature, sheet):
        delta = temperature - self.tnom
        return 1 + self.tc1(sheet) * delta + self.tc2 * delta ** 2


def kit_file(relative, kit="sky130A", combined=None):
    root = Path(combined) if combined else tech.kit_root(kit) / "libs.tech" / "combined"
    path = root / relative
    if not path.is_file():
        raise ResistorModelError(f"kit model file {path} is missing")
    return path


def statements(lines):
    """Group lines into statements, each a list of its line numbers, continuations included."""
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(number)
        else:
            groups.append([number])
    return groups


def subckt_block(text, name, path):
    lines = text.splitlines()
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            end = number
            break
    if start is None:
        raise ResistorModelError(f"{path} holds no .subckt {name}")
    if end is None:
        raise ResistorModelError(f"{path}: .subckt {name} has no .ends")
    return lines[start:end + 1]


def body_card(block, path):
    """Parse the body's .model line: tc1 as a number plus a number times the sheet, tc2, tnom."""
    cards = [line for line in block if re.match(r"\s*\.model\s+resbody\s+r\b", line, re.I)]
    if len(cards) != 1:
        raise ResistorModelError(f"{path}: {DEVICE} holds {len(cards)} '.model resbody r' lines, not one")
    card = cards[0]
    tc1 = re.search(r"\btc1\s*=\s*\{([^}]*)\}", card)
    tc2 = re.search(rf"\btc2\s*=\s*({NUMBER})(?=\s|$)", card)
    tnom = re.search(rf"\btnom\s*=\s*({NUMBER})(?=\s|$)", card)
    if not (tc1 and tc2 and tnom):
        raise ResistorModelError(f"{path}: body card of {DEVICE} lacks a braced tc1, a numeric tc2 "
                                 f"or a numeric tnom: {card.strip()}")
    terms = re.fullmatch(rf"\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEET}\s*", tc1.group(1))
    if not terms:
        raise ResistorModelError(f"{path}: body tc1 of {DEVICE} is not 'number +/- number*{SHEET}': "
                                 f"{{{tc1.group(1)}}}")
    slope = float(terms.group(3)) * (-1 if terms.group(2) == "-" else 1)
    return BodyCard(float(terms.group(1)), slope, float(tc2.group(1)), float(tnom.group(1)),
                    tc1.group(1).strip(), tc2.group(1))


def read_card(kit="sky130A", combined=None):
    path = kit_file(MODELS, kit, combined)
    return body_card(subckt_block(path.read_text(), DEVICE, path), path)


def body_factor(temperature, sheet, kit="sky130A", combined=None):
    """The card's body factor 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 at one sheet resistance."""
    return read_card(kit, combined).factor(temperature, sheet)


def wrap_expression(statement, path):
    """Put the body value in braces inside (...) so a factor can go in front of it."""
    head = re.search(r"\br\s*=\s*\{", statement)
    if not head:
        raise ResistorModelError(f"{path}: rbody of {DEVICE} has no 'r = {{...}}' value")
    depth = 0
    for index in range(head.end() - 1, len(statement)):
        depth += {"{": 1, "}": -1}.get(statement[index], 0)
        if depth == 0:
            return statement[:head.end()], statement[head.end():index], statement[index:]
    raise ResistorModelError(f"{path}: rbody value of {DEVICE} has no closing brace")


def corrected_device(block, card, path):
    # find the one rbody statement
    lines = list(block)
    groups = [group for group in statements(lines) if re.match(r"rbody\s", lines[group[0]], re.I)]
    if len(groups) != 1:
        raise ResistorModelError(f"{path}: {DEVICE} holds {len(groups)} rbody instance lines, not one")
    group = groups[0]
    if not re.match(r"rbody\s+t1\s+t2\s+resbody\s", lines[group[0]], re.I):
        raise ResistorModelError(f"{path}: rbody of {DEVICE} is not 'rbody t1 t2 resbody r = {{...}}': "
                                 f"{lines[group[0]].strip()}")
    statement = "\n".join(lines[number] for number in group)
    if re.search(r"\b(tc1|tc2|dtemp|temp)\s*=", statement, re.I):
        raise ResistorModelError(f"{path}: rbody of {DEVICE} already sets a temperature term")
    before, value, after = wrap_expression(statement, path)

    # re-expand the card's tc about ngspice's tnom, because instance tc ignores the card's tnom
    shift = NGSPICE_TNOM - card.tnom
    params = [f"* body tc of the card, moved from its tnom of {card.tnom:g} C to {NGSPICE_TNOM:g} C",
              f".param body_tc1 = {{{card.tc1_text}}}",
              f"+ body_tc2 = {card.tc2_text}",
              f"+ body_shift = {{1+({shift:g})*body_tc1+({shift ** 2:g})*body_tc2}}"]
    rewritten = (f"{before}body_shift*({value}){after}"
                 f" tc1 = {{(body_tc1+({2 * shift:g})*body_tc2)/body_shift}} tc2 = {{body_tc2/body_shift}}")

    # rename the subcircuit
    head = lines[0].split()
    lines[0] = " ".join([head[0], CORRECTED] + head[2:])
    lines[-1] = f".ends {CORRECTED}"
    return lines[:group[0]] + params + rewritten.split("\n") + lines[group[-1] + 1:]


def corrected_wrappers(text, path):
    """Each fixed-width wrapper of the kit device, renamed and calling the corrected device."""
    found = []
    lines = text.splitlines()
    names = [line.split()[1] for line in lines
             if re.match(rf"\.subckt\s+{DEVICE}_\w+\s", line, re.I)]
    for name in names:
        block = subckt_block(text, name, path)
        calls = [line for line in block if re.match(rf"x\S*\s.*\s{DEVICE}\s", line, re.I)]
        if len(block) != 3 or len(calls) != 1:
            raise ResistorModelError(f"{path}: wrapper {name} is not one call of {DEVICE}")
        width = name[len(DEVICE) + 1:]
        renamed = f"veralo_res_xhigh_po_{width}_tc"
        head = block[0].split()
        found.append([" ".join([head[0], renamed] + head[2:]),
                      re.sub(rf"\s{DEVICE}\s", f" {CORRECTED} ", calls[0]),
                      f".ends {renamed}"])
    if not found:
        raise ResistorModelError(f"{path} holds no fixed-width wrappers of {DEVICE}")
    return found


def generate(kit="sky130A", combined=None):
    """The text of the corrected device and its wrappers, built from the kit's own files."""
    # read the kit files
    models = kit_file(MODELS, kit, combined)
    wrappers = kit_file(WRAPPERS, kit, combined)
    block = subckt_block(models.read_text(), DEVICE, models)
    card = body_card(block, models)
    out = [f"* {CORRECTED}: {DEVICE} with the body tc on the instance",
           f"* generated by python -m veralo.restc from {models} and {wrappers}, do not edit",
           f"* instance tc is referred to a tnom of {NGSPICE_TNOM:g} C, so never set .options tnom",
           ""]

    # write the device, then its wrappers
    out += corrected_device(block, card, models) + [""]
    for wrapper in corrected_wrappers(wrappers.read_text(), wrappers):
        out += wrapper + [""]
    return "\n".join(out)


def write(out, kit="sky130A", combined=None):
    text = generate(kit, combined)
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / OUTPUT
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write {CORRECTED} and its wrappers from the kit")
    parser.add_argument("--out", default="build/models")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        print(f"reading {DEVICE} from the {args.kit} kit")
        card = read_card(args.kit)
        print(f"body card: tc1 = {card.offset:g} {card.slope:+g}*sheet, tc2 = {card.tc2:g}, "
              f"tnom = {card.tnom:g} C")
        path = write(args.out, args.kit)
    except (ResistorModelError, tech.KitError) as error:
        print(f"restc FAILED: {error}", file=sys.stderr)
        return 1
    names = re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M)
    print(f"wrote {len(names)} subcircuits to {path}: {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
