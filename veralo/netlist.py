"""Netlist xschem schematics in batch"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path


class NetlistError(RuntimeError):
    """A schematic that is missing or that xschem cannot turn into a usable netlist."""


def xschemrc():
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "xschem" / "xschemrc"
    if not root or not path.is_file():
        raise NetlistError(f"the kit's xschemrc is missing ({path}); set PDK_ROOT")
    return path


def check_netlist(cell, text):
    """Raise unless the text is one subcircuit named after the cell, with at least one device."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0].split()[1:2] != [cell]:
        raise NetlistError(f"netlist of {cell} does not hold exactly one '.subckt {cell}' line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"netlist of {cell} has no .ends line")
    devices = [line for line in lines if re.match(r"[xXmMrRcC]\S*\s", line)]
    if not devices:
        raise NetlistError(f"netlist of {cell} holds no device")
    ports = heads[0].split()[2:]
    if not ports:
        raise NetlistError(f"netlist of {cell} has no ports")
    return ports


def netlist(schematic, out_dir):
    """Netlist one schematic as an LVS subcircuit into out_dir/CELL.spice; returns the path."""
    schematic = Path(schematic)
    cell = schematic.stem
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} is missing")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    if target.exists():
        target.unlink()

    # give xschem a HOME with .xschem, which it needs in batch mode
    with tempfile.TemporaryDirectory(prefix="xschem-home-") as home:
        Path(home, ".xschem").mkdir()
        env = dict(os.environ, HOME=home)
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
                   "--preinit", "set top_subckt 1; set lvs_netlist 1; set undo_type memory",
                   "-o", str(out_dir.resolve()), str(schematic.resolve())]
        try:
            result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
        except FileNotFoundError as error:
            raise NetlistError("xschem is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise NetlistError(f"xschem did not finish {schematic} in 120 s") from error

    # remove a netlist that fails any check, so no later step reads it
    try:
        messages = (result.stdout + result.stderr).strip()
        if result.returncode != 0:
            raise NetlistError(f"xschem failed on {schematic} (exit {result.returncode}): {messages}")
        complaint = re.search(r"^.*(error|not found|cannot|can't|unknown).*$", messages, re.I | re.M)
        if complaint:
            raise NetlistError(f"xschem complained on {schematic}: {complaint.group(0).strip()}")
        if not target.is_file():
            raise NetlistError(f"xschem wrote no netlist for {schematic}")
        check_netlist(cell, target.read_text())
    except NetlistError:
        target.unlink(missing_ok=True)
        raise
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlist xschem schematics into build/netlist")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("schematics", nargs="+")
    args = parser.parse_args(argv)
    for schematic in args.schematics:
        try:
            path = netlist(schematic, args.out)
        except NetlistError as error:
            print(f"netlist FAILED: {error}", file=sys.stderr)
            return 1
        print(f"netlist {schematic} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
