# ----------------------------------------------------------------------------
# extracted.py
# Extracted core netlist that keeps every drawn HBT
# ----------------------------------------------------------------------------

"""Write the core's extracted netlist from Magic's flat extraction.

Run as
    python3 layout/extracted.py EXT SPICE SITES SCHEMATIC OUTPUT
with Magic's .ext and ext2spice output of the flattened core, the table of
layout/hbt_sites.py and spice/core.spice for the port order.

Magic finds one emitter stripe in each kit npn13G2 cell and leaves it on a
net of its own. Each HBT gets back the Nx of the drawn cell that holds its
emitter, and the emitter net of its own stage (c1 -> e1, cce -> ece), so that
every drawn instance stays one device with its own substrate network and
mismatch draw. Everything else is Magic's, capacitances included.
"""

import pathlib
import re
import sys

HBT_MODEL = "npn13g2"
UNIT = re.compile(r"([0-9.eE+-]+)([afpnum]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    """An extraction that can't be turned into the core's netlist."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def node_positions(ext_path):
    """Net name to one point of it in um, from Magic's .ext node lines."""
    lambda_um = None
    positions = {}
    for line in pathlib.Path(ext_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            lambda_um = float(fields[3]) / 100.0
        elif fields[0] == "node":
            if lambda_um is None:
                raise ExtractionError(f"{ext_path}: node before the scale line")
            name = fields[1].strip('"')
            positions[name] = (int(fields[4]) * lambda_um, int(fields[5]) * lambda_um)
    if not positions:
        raise ExtractionError(f"{ext_path}: no nodes")
    return positions


def hbt_sites(sites_path):
    sites = []
    for line in pathlib.Path(sites_path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        nx, *box = line.split()
        sites.append((int(nx), tuple(float(value) for value in box)))
    if not sites:
        raise ExtractionError(f"{sites_path}: no npn13G2 cells")
    return sites


def schematic_ports(schematic_path):
    """Ports of .subckt core, continuation lines included."""
    ports = None
    for line in pathlib.Path(schematic_path).read_text().splitlines():
        fields = line.split()
        if ports is None:
            if fields[:2] == [".subckt", "core"]:
                ports = fields[2:]
        elif fields and fields[0] == "+":
            ports += fields[1:]
        else:
            break
    if not ports:
        raise ExtractionError(f"{schematic_path}: no .subckt core")
    return ports


def magic_lines(spice_path):
    """Element lines of Magic's flat subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in pathlib.Path(spice_path).read_text().splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    if not lines:
        raise ExtractionError(f"{spice_path}: no elements")
    return lines


# ----------------------------------------------------------------------------
# HBTs
# ----------------------------------------------------------------------------

def site_nx(sites, point):
    x, y = point
    found = [nx for nx, (x1, y1, x2, y2) in sites if x1 <= x <= x2 and y1 <= y <= y2]
    if len(found) != 1:
        raise ExtractionError(f"emitter at ({x:.2f}, {y:.2f}) um lies in {len(found)} "
                              f"drawn npn13G2 cells, not one")
    return found[0]


def emitter_net(collector, ports):
    if not collector.startswith("c"):
        raise ExtractionError(f"HBT collector on {collector}, which is no stage collector")
    emitter = "e" + collector[1:]
    if emitter not in ports:
        raise ExtractionError(f"HBT collector on {collector} has no emitter port {emitter}")
    return emitter


def hbt_line(fields, positions, sites, ports):
    name, collector, base, emitter, substrate = fields[:5]
    if emitter not in positions:
        raise ExtractionError(f"{name}: emitter net {emitter} is not in the .ext")
    nx = site_nx(sites, positions[emitter])
    return [name, collector, base, emitter_net(collector, ports), substrate,
            HBT_MODEL, f"nx={nx}"], emitter


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def net_names(nets, ports):
    """Magic's inner names (a_123_45#, x/y.z) become plain SPICE names."""
    names = {}
    for net in nets:
        if net in ports:
            names[net] = net
        else:
            names[net] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
    if len(set(names.values())) != len(names):
        raise ExtractionError("two nets map to one name")
    return names


def build(ext_path, spice_path, sites_path, schematic_path):
    positions = node_positions(ext_path)
    sites = hbt_sites(sites_path)
    ports = schematic_ports(schematic_path)

    elements = []
    dropped = set()
    hbts = 0
    for line in magic_lines(spice_path):
        fields = line.split()
        if fields[0].upper().startswith("X") and HBT_MODEL in (field.lower() for field in fields):
            fields, emitter = hbt_line(fields, positions, sites, ports)
            dropped.add(emitter)
            hbts += 1
        elif fields[0].upper().startswith("C"):
            match = UNIT.match(fields[3])
            if len(fields) != 4 or not match:
                raise ExtractionError(f"unreadable capacitor: {line}")
            farad = float(match.group(1)) * SCALE[match.group(2)]
            fields = [fields[0], fields[1], fields[2], f"{farad:.6e}"]
        elements.append(fields)

    if hbts != len(sites):
        raise ExtractionError(f"{hbts} HBTs extracted against {len(sites)} drawn cells")

    # An emitter stripe left floating carries nothing else.
    for fields in elements:
        if fields[0].upper().startswith("C") and dropped & set(fields[1:3]):
            raise ExtractionError(f"{fields[0]} touches a stray emitter net")

    nets = set()
    for fields in elements:
        terminals = fields[1:5] if fields[0].upper().startswith("X") else fields[1:3]
        nets.update(field for field in terminals if "=" not in field and
                    field.lower() not in ("rppd", "cap_cmim", HBT_MODEL))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"ports not found in the extraction: {' '.join(missing)}")
    names = net_names(sorted(nets), ports)

    # Drawn metal that touches no device or port (shields, stubs) floats at
    # DC, which leaves the operating point singular, so it gets a path to
    # ground that no signal sees.
    floating = sorted(nets - set(ports) - dc_nets(elements))

    lines = ["* core, extracted by Magic (capacitance only), one device for each drawn HBT",
             "* Generated by layout/extracted.py from build/layout/core.gds; do not edit.",
             ".subckt core " + " ".join(ports)]
    for fields in elements:
        lines.append(" ".join(names.get(field, field) for field in fields))
    for index, net in enumerate(floating):
        lines.append(f"Rfloat{index} {names[net]} gnd 1e15")
    lines.append(".ends core")
    return "\n".join(lines) + "\n", hbts


def dc_nets(elements):
    """Nets on a terminal of a resistor or an HBT."""
    nets = set()
    for fields in elements:
        models = [field.lower() for field in fields]
        if "rppd" in models:
            nets.update(fields[1:4])
        elif HBT_MODEL in models:
            nets.update(fields[1:5])
    return nets


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    ext_path, spice_path, sites_path, schematic_path, output = argv
    try:
        text, hbts = build(ext_path, spice_path, sites_path, schematic_path)
    except (OSError, ValueError, ExtractionError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(output).write_text(text)
    print(f"{output}: {hbts} HBTs kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
