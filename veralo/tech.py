"""SKY130 layers and rules"""

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

GRID_NM = 5


class KitError(ValueError):
    """A kit, layer or rule that the PDK on this machine does not provide."""


# rules the primitives use: our name -> (deck, rule id in that deck, text that must appear in the statement)
RULE_SOURCES = {
    "poly.1a": ("klayout", "poly.1a", None),
    "poly.2": ("klayout", "poly.2", None),
    "poly.4": ("magic", "poly.4", None),
    "poly.7": ("magic", "poly.7", "nfet,scnfet"),
    "poly.8": ("magic", "poly.8", "allfetsstd"),
    "poly.1b.lvt": ("magic", "poly.1b", "pfetlvt"),
    "poly.9": ("magic", "poly.9", "uhrpoly,xpc *poly"),
    "poly.9.diff": ("magic", "poly.9", "uhrpoly,xpc alldiff"),
    "uhrpoly.1a": ("magic", "P+ poly.1a", "uhrpoly"),
    "xpc.head": ("magic", "licon.1c + li.5", "uhrpoly"),
    "urpm.1a": ("klayout", "urpm.1a", None),
    "diff/tap.1": ("klayout", "difftap.1_a", None),
    "diff/tap.2": ("magic", "diff/tap.2", "allfetsstd"),
    "diff/tap.3": ("klayout", "difftap.3", None),
    "diff/tap.8": ("magic", "diff/tap.8", "*pdiff"),
    "diff/tap.9": ("magic", "diff/tap.9", "*ndiff"),
    "diff/tap.10": ("magic", "diff/tap.10", "*nsd"),
    "diff/tap.11": ("magic", "diff/tap.11", "*psd"),
    "nwell.1": ("klayout", "nwell.1", None),
    "nwell.2a": ("klayout", "nwell.2a", None),
    "lvtn.1a": ("klayout", "lvtn.1a", None),
    "lvtn.2": ("klayout", "lvtn.2", None),
    "nsdm.1": ("klayout", "nsdm.1", None),
    "nsdm.2": ("klayout", "nsdm.2", None),
    "psdm.1": ("klayout", "psdm.1", None),
    "psdm.2": ("klayout", "psdm.2", None),
    "npc.1": ("klayout", "npc.1", None),
    "npc.2": ("klayout", "npc.2", None),
    "licon.1": ("magic", "licon.1", "ndc/li"),
    "licon.2": ("klayout", "licon.2", None),
    "licon.5a": ("magic", "licon.5a", "ndc/a"),
    "licon.5c": ("magic", "licon.5c", "ndc/a"),
    "licon.7": ("magic", "licon.7", "psc/a"),
    "licon.8": ("magic", "licon.8", None),
    "licon.8a": ("magic", "licon.8a", None),
    "licon.11": ("magic", "licon.11", "nfet,nfetlvt"),
    "licon.14": ("magic", "licon.14", None),
    "licon.9": ("magic", "licon.9 + psdm.5a", None),
    "li.1": ("klayout", "li.1", None),
    "li.3": ("klayout", "li.3", None),
    "li.5": ("klayout", "li.5", None),
    "li.6": ("klayout", "li.6", None),
    "ct.1": ("klayout", "ct.1_a", None),
    "ct.2": ("klayout", "ct.2", None),
    "m1.1": ("klayout", "m1.1", None),
    "m1.2": ("klayout", "m1.2", None),
    "m1.4": ("klayout", "791_m1.4", None),
    "m1.5": ("magic", "met1.5", None),
    "m1.6": ("klayout", "m1.6", None),
    "via.1a": ("klayout", "via.1a_a", None),
    "via.2": ("klayout", "via.2", None),
    "via.4a": ("klayout", "via.4a", None),
    "via.5a": ("klayout", "via.5a", None),
    "m2.1": ("klayout", "m2.1", None),
    "m2.2": ("klayout", "m2.2", None),
    "m2.4": ("klayout", "m2.4", None),
    "m2.5": ("klayout", "m2.5", None),
    "m2.6": ("klayout", "m2.6", None),
    "via2.1a": ("klayout", "via2.1a_a", None),
    "via2.2": ("klayout", "via2.2", None),
    "via2.4": ("klayout", "via2.4", None),
    "via2.5": ("klayout", "via2.5", None),
    "m3.1": ("klayout", "m3.1", None),
    "m3.2": ("klayout", "m3.2", None),
    "m3.4": ("klayout", "m3.4", None),
    "m3.6": ("klayout", "m3.6", None),
    "via3.1": ("klayout", "via3.1_a", None),
    "via3.2": ("klayout", "via3.2", None),
    "via3.4": ("klayout", "via3.4", None),
    "via3.5": ("klayout", "via3.5", None),
    "m4.1": ("klayout", "m4.1", None),
    "m4.2": ("klayout", "m4.2", None),
    "m4.3": ("klayout", "m4.3", None),
    "m4.4a": ("klayout", "m4.4a", None),
    "capm.1": ("klayout", "capm.1", None),
    "capm.2a": ("klayout", "capm.2a", None),
    "capm.3": ("klayout", "capm.3", None),
    "capm.4": ("klayout", "capm.4", None),
    "capm.5": ("klayout", "capm.5", None),
}

# limits that only the kit's Magic device generator (sky130A.tcl) states: our name -> (device, key)
GENERATOR_LIMITS = {
    "mim.wmax": ("sky130_fd_pr__cap_mim_m3_1", "wmax"),
    "mim.lmax": ("sky130_fd_pr__cap_mim_m3_1", "lmax"),
}

# res_xhigh_po comes in fixed widths, one kit device each
XHIGH_VARIANTS = ("0p35", "0p69", "1p41", "2p85", "5p73")
GENERATOR_LIMITS.update({f"res_xhigh_po_{variant}.{key}": (f"sky130_fd_pr__res_xhigh_po_{variant}", key)
                         for variant in XHIGH_VARIANTS for key in ("wmin", "wmax", "lmin")})

# rules the kit states in its rule manual but neither deck encodes as a number
MANUAL_RULES = {
    "nsdm.enclosure": 0.125,
    "psdm.enclosure": 0.125,
    "lvtn.4b": 0.18,
    "npc.enclosure": 0.1,
    "rpm.3": 0.2,
    "rpm.4": 0.11,
    "rpm.5": 0.095,
    "licon.1b": 0.19,
    "licon.1c": 2.0,
    "licon.2c": 0.51,
}

# drawn layers by name, as the KLayout layer properties name them
LAYER_NAMES = (
    "nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing",
    "npc.drawing", "nsdm.drawing", "psdm.drawing", "lvtn.drawing", "li1.drawing",
    "li1.label", "li1.pin", "mcon.drawing", "met1.drawing", "met1.label", "met1.pin",
    "via.drawing", "met2.drawing", "met2.label", "met2.pin", "via2.drawing",
    "met3.drawing", "met3.label", "met3.pin", "via3.drawing", "met4.drawing",
    "met4.label", "met4.pin", "via4.drawing", "met5.drawing", "met5.label", "met5.pin", "capm.drawing",
    "poly.res", "urpm",
    "prBoundary.boundary",
)

# short names used in code
ALIASES = {
    "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing",
    "poly": "poly.drawing", "licon": "licon1.drawing", "npc": "npc.drawing",
    "nsdm": "nsdm.drawing", "psdm": "psdm.drawing", "lvtn": "lvtn.drawing",
    "li": "li1.drawing", "mcon": "mcon.drawing", "met1": "met1.drawing",
    "via": "via.drawing", "met2": "met2.drawing", "via2": "via2.drawing",
    "met3": "met3.drawing", "via3": "via3.drawing", "met4": "met4.drawing",
    "via4": "via4.drawing", "met5": "met5.drawing", "capm": "capm.drawing", "polyres": "poly.res",
    "boundary": "prBoundary.boundary",
}


@dataclass
class Tech:
    kit: str
    root: Path
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

    def layer(self, name):
        key = ALIASES.get(name, name)
        if key not in self.layers:
            raise KitError(f"layer '{name}' is not a layer of {self.kit}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"rule '{name}' is not read from the {self.kit} decks")
        return self.rules[name]


def kit_root(kit):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so no kit can be read")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root})")
    return root


def read_layer_names(lyp_path):
    text = Path(lyp_path).read_text()
    layers = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", text):
        layers.setdefault(name, (int(layer), int(datatype)))
    return layers


def read_klayout_rules(deck_path):
    """Rule id -> value in um: the check's own argument where it is plain, else the value its message states."""
    rules = {}
    argument = re.compile(r"\.(?:width|space|separation|enclosing|isolated)\(\s*([0-9.]+)")
    output = re.compile(r"\.output\(\s*[\"']([^\"']+)[\"']\s*,\s*[\"']([^\"']*)[\"']")
    for line in Path(deck_path).read_text().splitlines():
        if line.lstrip().startswith("#"):
            continue
        match = output.search(line)
        if not match:
            continue
        plain = argument.search(line)
        stated = re.search(r":\s*([0-9.]+)\s*um", match.group(2))
        if plain:
            rules.setdefault(match.group(1), float(plain.group(1)))
        elif stated:
            rules.setdefault(match.group(1), float(stated.group(1)))
    return rules


def read_magic_rules(tech_path):
    """Rule id -> list of (statement, value in um) from the drc section of the Magic tech file."""
    text = Path(tech_path).read_text()
    start = re.search(r"^drc\s*$", text, re.M)
    if not start:
        raise KitError(f"{tech_path} has no drc section")
    end = re.search(r"^end\s*$", text[start.end():], re.M)
    section = text[start.end(): start.end() + end.start()]
    statements = re.sub(r"\\\s*\n", " ", section).splitlines()
    rules = {}
    for statement in statements:
        statement = statement.strip()
        match = re.match(r"(width|spacing|surround|overhang|extend|area|edge4way)\s+(.*)\"(.*)\"", statement)
        if not match:
            continue
        rule_id = re.search(r"\(([^()]+)\)\s*$", match.group(3))
        numbers = [token for token in match.group(2).split() if re.fullmatch(r"\d+", token)]
        if not rule_id or not numbers:
            continue
        rules.setdefault(rule_id.group(1).strip(), []).append((statement, int(numbers[0]) / 1000.0))
    return rules


# Magic's contact type for each cut layer the stacks use
MAGIC_CONTACTS = {"mcon": "mcon", "via": "m2c", "via2": "m3c", "via3": "via3"}


def read_magic_contacts(tech_path):
    """Cut layer -> ohms per cut, from the first style of the Magic tech file's extract section."""
    text = Path(tech_path).read_text()
    start = re.search(r"^extract\s*$", text, re.M)
    if not start:
        raise KitError(f"{tech_path} has no extract section")
    section = text[start.end():]
    end = re.search(r"^end\s*$", section, re.M)
    if end:
        section = section[:end.start()]
    styles = re.split(r"^\s*style\s", section, flags=re.M)
    if len(styles) < 2:
        raise KitError(f"{tech_path} has no extract style")
    contacts = {}
    for line in styles[1].splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "contact":
            for kind in words[1].split(","):
                contacts.setdefault(kind, words[2])
    ohms = {}
    for cut, kind in MAGIC_CONTACTS.items():
        if kind not in contacts:
            raise KitError(f"{tech_path} states no contact resistance for {kind} ({cut})")
        if not re.fullmatch(r"\d+(\.\d+)?", contacts[kind]):
            raise KitError(f"{tech_path} gives '{contacts[kind]}' as the resistance of {kind} ({cut})")
        ohms[cut] = float(contacts[kind]) / 1000.0
    return ohms


def read_generator_limit(tcl_path, device, key):
    """One value (um) from a device's defaults in the Magic device generator."""
    text = Path(tcl_path).read_text()
    match = re.search(r"proc\s+\S+::" + re.escape(device) + r"_defaults\s*\{\}\s*\{\s*return\s*\{([^}]*)\}", text)
    if not match:
        raise KitError(f"{tcl_path} has no defaults for {device}")
    tokens = match.group(1).replace("\\", " ").split()
    values = dict(zip(tokens[0::2], tokens[1::2]))
    if key not in values:
        raise KitError(f"{tcl_path} states no {key} for {device}")
    try:
        return float(values[key])
    except ValueError:
        raise KitError(f"{tcl_path} gives '{values[key]}' as the {key} of {device}") from None


def pick_rule(name, source, klayout_rules, magic_rules):
    deck, rule_id, selector = source
    if deck == "klayout":
        if rule_id not in klayout_rules:
            raise KitError(f"rule {rule_id} ({name}) is missing from the KLayout deck")
        return klayout_rules[rule_id]
    candidates = magic_rules.get(rule_id, [])
    if selector:
        candidates = [c for c in candidates if selector in c[0]]
    if not candidates:
        raise KitError(f"rule {rule_id} ({name}) is missing from the Magic tech file")
    return candidates[0][1]


@lru_cache(maxsize=None)
def load(kit="sky130A"):
    if not isinstance(kit, str) or not kit.startswith("sky130"):
        raise KitError(f"kit '{kit}' is not supported: veralo draws for sky130A only")
    root = kit_root(kit)
    tech_dir = root / "libs.tech"
    lyp = tech_dir / "klayout" / "tech" / f"{kit}.lyp"
    deck = tech_dir / "klayout" / "drc" / f"{kit}_mr.drc"
    magic = tech_dir / "magic" / f"{kit}.tech"
    for path in (lyp, deck, magic):
        if not path.is_file():
            raise KitError(f"{path} is missing from kit {kit}")

    all_layers = read_layer_names(lyp)
    missing = [name for name in LAYER_NAMES if name not in all_layers]
    if missing:
        raise KitError(f"layers {missing} are missing from {lyp}")
    tech = Tech(kit=kit, root=root, layers={name: all_layers[name] for name in LAYER_NAMES})

    klayout_rules = read_klayout_rules(deck)
    magic_rules = read_magic_rules(magic)
    for name, source in RULE_SOURCES.items():
        tech.rules[name] = pick_rule(name, source, klayout_rules, magic_rules)

    # read the generator only after the decks, so a broken deck is reported first
    generator = tech_dir / "magic" / f"{kit}.tcl"
    if not generator.is_file():
        raise KitError(f"{generator} is missing from kit {kit}")
    for name, (device, key) in GENERATOR_LIMITS.items():
        tech.rules[name] = read_generator_limit(generator, device, key)
    tech.rules.update(MANUAL_RULES)
    return tech
