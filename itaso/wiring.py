"""Which net drives each group input of each slice, read from the converter's top netlist.

The model follows this wiring: slice k's threshold is VREF times the sum of r_j over the groups
whose input is high, where an input is VDD, VSS or a higher slice's DF (its decision).
"""

import re

SLICES = 6
SLICE_PORTS = ("VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STBK REL VBN VBP "
               "CAL G1 G2 G3 G4 G5 G6 T0 T1 T2 T3 DL DF").split()
HIGH, LOW = "VDD", "VSS"


class WiringError(RuntimeError):
    pass


def _statements(text):
    """SPICE statements with their continuation lines joined, comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise WiringError("a continuation line comes first")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def group_inputs(text, top="itaso"):
    """{k: [input of G1, ..., G6]} for slices 1..6 of subcircuit top; each input is 'VDD', 'VSS'
    or 'D<m>' (slice m's decision). Slice k is the instance whose DL and DF are DL<k> and DF<k>."""
    inside, found = False, {}
    for statement in _statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or words[-1].lower() != "slice":
            continue
        nets = words[1:-1]
        if len(nets) != len(SLICE_PORTS):
            raise WiringError("%s has %d nets, the slice %d ports" % (words[0], len(nets), len(SLICE_PORTS)))
        ports = dict(zip(SLICE_PORTS, (net.upper() for net in nets)))
        match = re.fullmatch(r"DL(\d)", ports["DL"])
        if not match or ports["DF"] != "DF" + match.group(1):
            raise WiringError("%s drives %s and %s, not DL<k> and DF<k>" % (words[0], ports["DL"], ports["DF"]))
        k = int(match.group(1))
        if k in found:
            raise WiringError("two slices drive DL%d" % k)
        inputs = []
        for j in range(1, SLICES + 1):
            net = ports["G%d" % j]
            decision = re.fullmatch(r"DF(\d)", net)
            if net in (HIGH, LOW):
                inputs.append(net)
            elif decision:
                inputs.append("D" + decision.group(1))
            else:
                raise WiringError("%s's G%d is on %s, not VDD, VSS or a DF" % (words[0], j, net))
        found[k] = tuple(inputs)
    if sorted(found) != list(range(1, SLICES + 1)):
        raise WiringError("slices found: %s, not 1..%d" % (sorted(found), SLICES))
    for k, inputs in found.items():
        for net in inputs:
            if net.startswith("D") and not 1 <= int(net[1:]) < k:
                raise WiringError("slice %d's groups take %s, not a higher slice's decision" % (k, net))
    return found


def read(path, top="itaso"):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WiringError("can't read %s: %s" % (path, error))
    return group_inputs(text, top)
