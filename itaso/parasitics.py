"""Wiring capacitance of a net in the extracted slice, read from its netlist."""

import re

from itaso.measure import MeasureError

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value(text):
    """A SPICE capacitance: a number with an optional scale letter; anything else fails."""
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)[fF]?", text)
    if not found:
        raise MeasureError("capacitance %r is not a number" % text)
    return float(found.group(1)) * UNITS.get(found.group(2).lower(), 1.0)


def subcircuit(netlist, name):
    """The lines of one subcircuit (continuations joined); MeasureError when it is missing."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            lines = [line]
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise MeasureError("no subcircuit %s in the netlist" % name)


def wiring(netlist, net, cell="slice"):
    """Total wiring capacitance (F) on net in cell and its share to each other net.

    The extraction's capacitors are those not drawn as devices (lines starting with C). A net
    that no line of the cell names is an error, as is a cell with no capacitor at all (not an
    extracted netlist)."""
    lines = subcircuit(netlist, cell)
    named, caps = False, []
    for line in lines[1:]:
        words = line.split()
        if net in words[1:]:
            named = True
        found = CAPACITOR.match(line)
        if found:
            caps.append((found.group(1), found.group(2), value(found.group(3))))
    if not named:
        raise MeasureError("no net %s in %s" % (net, cell))
    if not caps:
        raise MeasureError("%s has no wiring capacitance: not an extracted netlist" % cell)
    total, share = 0.0, {}
    for a, b, c in caps:
        if net in (a, b) and a != b:
            other = b if a == net else a
            total += c
            share[other] = share.get(other, 0.0) + c
    return total, share
