# Flying capacitor well check
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

MOS = "sg13_hv_pmos"
MIM = "cap_cmim"
# terminals of each model the netlist may hold
TERMINALS = {MOS: ("drain", "gate", "source", "body"), MIM: ("top", "bottom")}
EXPECTED = {"drain": "CFT", "gate": "CFB", "source": "CFT", "body": "CFT"}
# Magic's wire resistors join pieces of one net; the substrate's 1e15 Ohm float resistor does not
WIRE_LIMIT_OHM = 1e6
TIMEOUT_S = 600
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Failure(Exception):
    pass


def value(text, line_number):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise Failure(f"line {line_number}: {text!r} is not a value") from None


class Nets:
    """Pieces of nets joined by wire resistors."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def parse(text):
    """Ports, devices and wire-joined nets of one subcircuit; any line it cannot read fails."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    # one subcircuit, or a flat deck whose nets carry the port names, as Magic writes without hierarchy
    ports, devices, nets, ended = None, [], Nets(), False
    flat = not any(line.split()[0].lower() == ".subckt" for _, line in lines)
    if flat:
        ports, ended = sorted(set(EXPECTED.values())), True
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 3:
                raise Failure(f"line {number}: expected one .subckt with a name and ports")
            ports = words[2:]
            continue
        if head == ".ends":
            ended = True
            continue
        if head == ".end" and flat:
            continue
        if ports is None or (ended and not flat):
            raise Failure(f"line {number}: {line[:60]!r} is outside the subcircuit")
        kind = head[0]
        if kind == "r" and len(words) == 4:
            if value(words[3], number) < WIRE_LIMIT_OHM:
                nets.join(words[1], words[2])
            else:
                nets.find(words[1]), nets.find(words[2])
        elif kind == "c" and len(words) == 4:
            value(words[3], number)
        elif kind == "x":
            models = [index for index, word in enumerate(words) if word in TERMINALS]
            if len(models) != 1 or models[0] != len(TERMINALS[words[models[0]]]) + 1:
                raise Failure(f"line {number}: {line[:60]!r} is not a {MOS} or {MIM} instance")
            model = words[models[0]]
            if any("=" not in word for word in words[models[0] + 1:]):
                raise Failure(f"line {number}: {line[:60]!r} has a parameter without a value")
            devices.append({"name": words[0], "model": model, "line": number,
                            "nodes": dict(zip(TERMINALS[model], words[1:models[0]]))})
        else:
            raise Failure(f"line {number}: {line[:60]!r} is not a line this check reads")
    if ports is None or not ended:
        raise Failure("no complete .subckt")
    if not devices and not nets.parent:
        raise Failure("no devices or wires")
    return ports, devices, nets


MAGIC_SCRIPT = """\
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{no cell {cell} in the layout}} }}
load {cell}
extract path {folder}
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o {netlist}
quit -noprompt
"""


def extract(gds, folder, cell="bhips_cf"):
    """A connectivity netlist of the layout from Magic with the kit's technology, flat, its nets named by
    the port labels. signoff's own extraction writes nothing for a layout that fails LVS, which is the
    layout this check must catch."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise Failure(f"{gds}: no such layout")
    root = os.environ.get("PDK_ROOT")
    startup = Path(root or "", "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not root or not startup.is_file():
        raise Failure("PDK_ROOT does not hold ihp-sg13g2's Magic technology")
    if shutil.which("magic") is None:
        raise Failure("magic is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    if netlist.exists():
        netlist.unlink()
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, folder=folder, netlist=netlist))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(startup), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise Failure(f"Magic wrote no netlist of {cell}; see {folder / 'extract.log'}")
    return netlist


def check(path):
    """Lines of the report and whether every MOS capacitor has its source, drain and body on CFT and its
    gate on CFB."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"{path}: no such netlist")
    try:
        ports, devices, nets = parse(path.read_text())
    except UnicodeDecodeError:
        raise Failure(f"{path}: not a text netlist") from None
    except Failure as failure:
        raise Failure(f"{path}: {failure}") from None
    for port in EXPECTED.values():
        if port not in ports:
            raise Failure(f"{path}: the subcircuit has no port {port}")
    owner = {nets.find(port): port for port in ports}
    if len(owner) != len(ports):
        raise Failure(f"{path}: the ports {', '.join(ports)} are joined by wiring")
    mos = [device for device in devices if device["model"] == MOS]
    if not mos:
        raise Failure(f"{path}: no {MOS} in the netlist")

    lines, wrong = [], 0
    for device in mos:
        for role, port in EXPECTED.items():
            net = owner.get(nets.find(device["nodes"][role]), device["nodes"][role])
            if net != port:
                wrong += 1
                if wrong <= 10:
                    lines.append(f"cf_wells: {device['name']} (line {device['line']}) has its {role} on {net}, not {port}")
    passed = wrong == 0
    lines.append(f"cf_wells: {len(mos)} {MOS} in {path}, source, drain and body on CFT and gate on CFB: "
                 + ("PASS" if passed else f"FAIL, {wrong} terminal{'s' if wrong != 1 else ''} off their plate"))
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.checks.cf_wells",
                                     description="Hold every MOS capacitor of an extracted bhips_cf to its well, source and drain on CFT and its gate on CFB.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist of bhips_cf")
    parser.add_argument("--gds", help="extract this layout of bhips_cf with Magic first, in place of a netlist")
    parser.add_argument("--folder", default="build/cf/wells", help="folder for Magic's extraction")
    arguments = parser.parse_args(argv)
    if (arguments.netlist is None) == (arguments.gds is None):
        parser.error("give a netlist or --gds, not both")
    try:
        netlist = arguments.netlist
        if arguments.gds:
            print(f"cf_wells: extracting {arguments.gds} with Magic in {arguments.folder}")
            netlist = extract(arguments.gds, arguments.folder)
        print(f"cf_wells: reading {netlist}")
        lines, passed = check(netlist)
    except Failure as failure:
        print(f"cf_wells: FAIL {failure}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
