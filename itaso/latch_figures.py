"""Figures of the output flip-flops' hold bench (benches/latch_hold.py, DR-18).

Every function raises MeasureError when its input can't give a figure, so the bench fails
instead of printing a default.
"""

import re

import numpy as np

from itaso import measure
from itaso.measure import MeasureError

# gate thresholds for a pass gate's devices, as fractions of VDD: an nfet gate below LOW is off
# and above it may conduct; a pfet gate above HIGH is off and below it may conduct (the kit's
# 1.8 V devices have |VT| near 0.4 to 0.5 V, about a quarter of VDD)
LOW = 0.2
HIGH = 0.8


# nets of the flip-flops' pass gates, from the netlist

def _subckts(text):
    """{name: (ports, body lines)} of every .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([w.lower() for w in words])
    return found


def pass_gate_nets(text, top="latches", flop="xf0"):
    """Nets inside `top` that drive the gates of flip-flop instance `flop`'s pass devices.

    The flip-flop's subcircuit must hold the master's pass devices XMP (pfet, open while its gate
    is low) and XMN (nfet, open while its gate is high), and the slave's XSP and XSN likewise.
    Returns {"master_p", "master_n", "slave_p", "slave_n"}: the net, in `top`, at each gate, and
    "master_node": the master's storage node, the terminal of XMP that is not the flip-flop's D
    (its name inside instance `flop`).
    """
    cells = _subckts(text)
    if top.lower() not in cells:
        raise MeasureError("no subcircuit %s in the netlist" % top)
    instance = next((words for words in cells[top.lower()][1] if words[0] == flop.lower()), None)
    if instance is None:
        raise MeasureError("no instance %s in %s" % (flop, top))
    nodes = [w for w in instance[1:] if "=" not in w]
    kind = nodes[-1]
    if kind not in cells:
        raise MeasureError("%s is an instance of %s, which the netlist does not define" % (flop, kind))
    ports, body = cells[kind]
    if len(ports) != len(nodes) - 1:
        raise MeasureError("%s connects %d nets to %s's %d ports" % (flop, len(nodes) - 1, kind, len(ports)))
    outer = dict(zip(ports, nodes[:-1]))
    found = {}
    for key, device in (("master_p", "xmp"), ("master_n", "xmn"), ("slave_p", "xsp"), ("slave_n", "xsn")):
        words = next((w for w in body if w[0] == device), None)
        if words is None:
            raise MeasureError("no pass device %s in %s" % (device, kind))
        gate = words[2]
        if gate not in outer:
            raise MeasureError("the gate of %s.%s is an inner net (%s), not a clock port" % (kind, device, gate))
        found[key] = outer[gate]
    words = next(w for w in body if w[0] == "xmp")
    data = ports[0]
    if data not in (words[1], words[3]):
        raise MeasureError("%s.xmp does not pass the flip-flop's first port %s" % (kind, data))
    found["master_node"] = words[3] if words[1] == data else words[1]
    return found


# edges

def _first(time, value, level, edge, start, stop, what):
    times = measure.crossings(time, value, level, edge)
    times = times[(times > start) & (times < stop)]
    if not len(times):
        raise MeasureError("%s never crosses %.3f V %sing between %.6g and %.6g s" % (what, level, edge, start, stop))
    return float(times[0])


def slave_closed(time, nets, vdd, start, stop):
    """When the slave is closed: its nfet gate below LOW x VDD and its pfet gate above HIGH x VDD,
    whichever comes last (first crossings in (start, stop))."""
    return max(_first(time, nets["slave_n"], LOW * vdd, "fall", start, stop, "slave nfet gate"),
               _first(time, nets["slave_p"], HIGH * vdd, "rise", start, stop, "slave pfet gate"))


def master_opens(time, nets, vdd, start, stop):
    """When the master starts to open: its pfet gate below HIGH x VDD or its nfet gate above
    LOW x VDD, whichever comes first (first crossings in (start, stop))."""
    return min(_first(time, nets["master_p"], HIGH * vdd, "fall", start, stop, "master pfet gate"),
               _first(time, nets["master_n"], LOW * vdd, "rise", start, stop, "master nfet gate"))


def close_to_open(time, nets, vdd, start, stop):
    """Time from the slave's closing to the master's opening, on the clock's falling edge.

    nets holds the traces at the four pass-gate gates (pass_gate_nets' keys); see slave_closed
    and master_opens. A negative result means that both pass gates conduct at once.
    """
    for key in ("master_p", "master_n", "slave_p", "slave_n"):
        if key not in nets:
            raise MeasureError("no trace for %s" % key)
    return master_opens(time, nets, vdd, start, stop) - slave_closed(time, nets, vdd, start, stop)


def max_step(time, start, stop):
    """Largest time step of a simulation's time points between start and stop (both inside)."""
    if not stop > start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.6g to %.6g s lies outside the trace" % (start, stop))
    first = int(np.searchsorted(time, start, side="right")) - 1
    last = int(np.searchsorted(time, stop, side="left"))
    steps = np.diff(time[first:last + 1])
    if not len(steps):
        raise MeasureError("no time steps in the window")
    return float(steps.max())


def read_word(time, bits, when, vdd):
    """The word at `when` from the bit traces, LSB first, or -1 if a bit is between the logic
    levels (a word not held). A time outside the traces is an error."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError("time %g s lies outside the trace" % when)
    try:
        return measure.code_at(time, bits, when, vdd)
    except MeasureError:
        return -1


def hold_errors(reads):
    """Number of conversions whose code at DONE differs from any later read.

    reads is a list of (code at DONE, [codes read later]) pairs.
    """
    if not reads:
        raise MeasureError("no conversions")
    count = 0
    for at_done, later in reads:
        if not later:
            raise MeasureError("a conversion with no later read")
        count += any(code != at_done for code in later)
    return count


NAME = re.compile(r"^[a-z_][a-z0-9_.]*$")


def vector(net, prefix="xl"):
    """ngspice vector name of a net inside instance `prefix`."""
    if not NAME.match(net):
        raise MeasureError("net name %r is not a plain node name" % net)
    return "v(%s.%s)" % (prefix, net)


# gathering the loads' sessions

def in_code_order(found, count):
    """The values of found, {code: value}, for codes 0 to count - 1 in code order; a missing or
    extra code is an error."""
    if sorted(found) != list(range(count)):
        missing = sorted(set(range(count)) - set(found))
        extra = sorted(set(found) - set(range(count)))
        raise MeasureError("codes missing %s, extra %s" % (missing or "none", extra or "none"))
    return [found[code] for code in range(count)]


def gather(loads, codes):
    """The bench's figures over all loads, from each load's results, whichever session ended first.

    loads is a list of dicts, one a load: "reads", (word at the start, [later words]) for each
    of codes 0 to codes - 1 in code order; "margins" and "leads", in seconds; "steps", each
    run's largest step. Returns hold_errors and start_errors (summed), hold_margin and
    dl_to_close (the least) and max_step (the largest).
    """
    if not loads:
        raise MeasureError("no loads")
    totals = {"hold_errors": 0, "start_errors": 0, "margins": [], "leads": [], "steps": []}
    for index, load in enumerate(loads):
        for key in ("reads", "margins", "leads", "steps"):
            if not isinstance(load.get(key), (list, tuple)) or not load[key]:
                raise MeasureError("load %d has no %s" % (index, key))
        for key in ("margins", "leads", "steps"):
            try:
                values = np.asarray(load[key], dtype=float)
            except (TypeError, ValueError):
                values = np.array([np.nan])
            if values.ndim != 1 or not np.all(np.isfinite(values)):
                raise MeasureError("load %d: %s are not finite numbers" % (index, key))
            totals[key] += [float(value) for value in values]
        reads = load["reads"]
        if len(reads) != codes:
            raise MeasureError("load %d has %d reads, not %d" % (index, len(reads), codes))
        if not all(isinstance(read, (list, tuple)) and len(read) == 2 and isinstance(read[1], (list, tuple))
                   for read in reads):
            raise MeasureError("load %d: a read is not (word at the start, [later words])" % index)
        totals["hold_errors"] += hold_errors(reads)
        totals["start_errors"] += sum(start != code for code, (start, _) in enumerate(reads))
    return {"hold_errors": totals["hold_errors"], "start_errors": totals["start_errors"],
            "hold_margin": min(totals["margins"]), "dl_to_close": min(totals["leads"]),
            "max_step": max(totals["steps"])}
