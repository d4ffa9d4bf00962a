"""The DCO's extracted netlist for simulation: Magic's flat extraction with parallel fingers merged.

Magic extracts every finger of a multi-finger transistor as a device of its own and hands the
shared diffusion's area and perimeter to one of them. Fingers with the same four nets (drain
and source taken either way), model, width and length are written here as one device of m
fingers: m is their count, and every junction keeps what the transistor model makes of it.
The kit's models take perimeters with the gate edge included (permod = 1) and use
max(P - W, 0) of each device, so a merged perimeter is W plus the fingers' total of
max(P - W, 0) over m (0 where that total is 0), and a merged area is the fingers' total over m.
The channel is exact (m equal fingers), and so are the junctions, whose charge is linear in
area and in effective perimeter at one bias; the model's own width correction of the junction
(a few nm at most) is left out. Capacitors and other devices are kept as extracted, so the
netlist holds all of Magic's capacitance.

The ports take the schematic's order, and internal nets that Magic names with '#' get a plain
name. `make pex` runs layout/dco_extract.tcl and then this module.
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnua]?)[fF]?$")
AREAS = ("ad", "as", "pd", "ps")
PLAIN_NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class PexError(RuntimeError):
    pass


def value_of(text):
    """A capacitance or length with an optional SPICE scale letter, as a float."""
    match = NUMBER.match(text)
    if not match:
        raise PexError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments and blank lines dropped.

    Magic ends some capacitor lines with an inline comment after '$' (**FLOATING).
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PexError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """Port names of subcircuit cell in a SPICE text."""
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return [f for f in fields[2:] if "=" not in f]
    raise PexError(f"no .subckt {cell}")


def parse(text):
    """(name, ports, elements) of the one subcircuit of a flat extracted netlist.

    elements is a list of dicts: kind 'fet' (name, nets d g s b, model, params) or 'other'
    (the line as written, with its nets).
    """
    name, ports, elements, ended = None, None, [], False
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None:
                raise PexError("more than one .subckt")
            if len(fields) < 2:
                raise PexError("a .subckt with no name")
            name, ports = fields[1], fields[2:]
        elif head == ".ends":
            if name is None or ended:
                raise PexError(".ends without its .subckt")
            ended = True
        elif head.startswith(".") or name is None or ended:
            raise PexError(f"unexpected line: {line}")
        elif head[0] == "x" and len(fields) >= 7 and "fet_" in fields[5]:
            params = {}
            for item in fields[6:]:
                key, sep, value = item.partition("=")
                if not sep:
                    raise PexError(f"not key=value in {fields[0]}: {item!r}")
                params[key.lower()] = value_of(value)
            if "w" not in params or "l" not in params:
                raise PexError(f"{fields[0]} has no w or l")
            elements.append({"kind": "fet", "name": fields[0], "nets": fields[1:5], "model": fields[5],
                             "params": params})
        elif head[0] == "x" and len(fields) >= 4 and "cap_mim" in fields[3]:
            elements.append({"kind": "other", "fields": fields, "nets": fields[1:3]})
        elif head[0] == "c" and len(fields) == 4:
            value_of(fields[3])
            elements.append({"kind": "other", "fields": fields, "nets": fields[1:3]})
        else:
            raise PexError(f"unread line: {line}")
    if name is None or not ended:
        raise PexError("no complete .subckt")
    return name, ports, elements


def merge(elements):
    """The elements with parallel transistor fingers merged into devices of m fingers."""
    groups = OrderedDict()
    out = []
    for element in elements:
        if element["kind"] != "fet":
            out.append(element)
            continue
        d, g, s, b = element["nets"]
        p = dict(element["params"])
        m = p.pop("m", 1.0)
        w = p["w"]
        area = {key: p.pop(key, 0.0) for key in AREAS}
        area = {"ad": area["ad"] * m, "as": area["as"] * m,
                "pd": max(area["pd"] - w, 0.0) * m, "ps": max(area["ps"] - w, 0.0) * m}
        if s < d:
            d, s = s, d
            area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
        key = (d, g, s, b, element["model"], tuple(sorted(p.items())))
        if key not in groups:
            groups[key] = {"kind": "fet", "name": element["name"], "nets": [d, g, s, b],
                           "model": element["model"], "params": p, "m": 0.0,
                           "total": dict.fromkeys(AREAS, 0.0)}
            out.append(groups[key])
        group = groups[key]
        group["m"] += m
        for k in AREAS:
            group["total"][k] += area[k]
    return out


def clean_net(net, taken):
    """A name ngspice reads plainly for an internal net, unused by any other net."""
    if PLAIN_NET.match(net):
        return net
    base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
    name, index = base, 1
    while name in taken:
        name, index = f"{base}_{index}", index + 1
    return name


def render(cell, ports, elements, source):
    nets = set(ports)
    for element in elements:
        nets.update(element["nets"])
    taken = set(n for n in nets if PLAIN_NET.match(n))
    rename = {}
    for net in sorted(nets):
        if net not in ports and net not in rename:
            rename[net] = clean_net(net, taken)
            taken.add(rename[net])
    lines = [f"* {cell}: extracted, parallel fingers merged (capacitance only)",
             f"* Generated by naklock.pex from {source} (make pex); not committed.",
             f".subckt {cell} {' '.join(ports)}"]
    for element in elements:
        if element["kind"] == "fet":
            m = element["m"]
            nets = " ".join(rename.get(n, n) for n in element["nets"])
            total, w = element["total"], element["params"]["w"]
            each = {"ad": total["ad"] / m, "as": total["as"] / m,
                    "pd": total["pd"] / m + w if total["pd"] > 0 else 0.0,
                    "ps": total["ps"] / m + w if total["ps"] > 0 else 0.0}
            areas = " ".join(f"{k}={each[k]:.6g}" for k in AREAS)
            rest = " ".join(f"{k}={v:.6g}" for k, v in element["params"].items())
            lines.append(f"{element['name']} {nets} {element['model']} {areas} {rest} m={m:g}")
        else:
            fields = list(element["fields"])
            count = len(element["nets"])
            fields[1:1 + count] = [rename.get(n, n) for n in fields[1:1 + count]]
            lines.append(" ".join(fields))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def build(flat_text, schematic_text, cell, source="Magic's flat extraction"):
    """(netlist text, summary) of the merged netlist with the schematic's port order."""
    _, ports, elements = parse(flat_text)
    wanted = subckt_ports(schematic_text, cell)
    if sorted(ports) != sorted(wanted):
        missing = sorted(set(wanted) - set(ports))
        extra = sorted(set(ports) - set(wanted))
        raise PexError(f"ports differ from the schematic's: missing {missing}, extra {extra}")
    merged = merge(elements)
    fingers = sum(e["params"].get("m", 1.0) for e in elements if e["kind"] == "fet")
    devices = sum(1 for e in merged if e["kind"] == "fet")
    caps = [value_of(e["fields"][3]) for e in merged if e["kind"] == "other" and e["fields"][0][0] in "cC"]
    summary = {"fingers": fingers, "devices": devices, "capacitors": len(caps),
               "capacitance_ff": sum(caps) * 1e15}
    return render(cell, wanted, merged, source), summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--flat", default="build/layout/dco_flat.spice")
    parser.add_argument("--schematic", default="analog/dco.spice")
    parser.add_argument("--cell", default="dco")
    parser.add_argument("--out", default="build/layout/dco_pex.spice")
    args = parser.parse_args(argv)
    try:
        text, summary = build(Path(args.flat).read_text(), Path(args.schematic).read_text(), args.cell,
                              source=f"Magic's flat extraction {args.flat}")
    except (OSError, PexError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"pex: {args.cell}: {summary['fingers']:g} fingers in {summary['devices']} devices, "
          f"{summary['capacitors']} capacitors of {summary['capacitance_ff']:.1f} fF in all -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
