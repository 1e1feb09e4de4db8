"""Draw the ITASO slice (cells/slice.spice) on SKY130 with gdstk: build/gds/slice.gds.

Hand-planned, no router: the schematic is read and flattened, and each device is drawn
where PLAN and the netlist order put it.
- MOSFETs are single devices; parallel units of one instance become fingers of one device.
- Transistors sit in blocks: an N row, a routing channel, a P row. N and P devices take
  turns along x, so no two vertical drops share an x. Each terminal drops on met2 to its
  net's met1 track in the channel (tracks packed by left edge).
- A net that leaves its block runs on a met2 spine of its own, at the left of everything,
  or at the right when its devices sit nearer the right end.
- Capacitors sit under the blocks: the 64-unit network in a common-centroid 8 x 8 core in a
  ring of dummy units, the trim array and the trim's coupling units. Bottom plates drop
  through via2 to met1 tracks under each row; top plates are joined on met4. The
  comparator's coupling capacitors sit in its block, above the P row.
- High-impedance nets (QUIET) get empty tracks beside theirs; SHIELDED ones get VSS tracks.
Usage: python3 layout/slice.py [--cell SUBCKT] [--out FILE]  (--cell draws one subcircuit)
"""
import fnmatch
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
             li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
             m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
             npc=(95, 20), lvtn=(125, 44), rpm=(86, 20), polyres=(66, 13))

# Common-centroid core of the network: group k of 2^(6-k) units, D the unit dummy of cdac.
# Each group is point-symmetric about the centre; a ring of dummies (both plates on VSS)
# surrounds it.
CDAC_MAP = """
12121212
21313121
13151412
21416131
131D1412
21415131
12131312
21212121
"""

TRACK = 0.9      # channel track pitch (met1 0.26 + 0.64)
DROP = 0.46      # least pitch of vertical met2 drops and spines
BLOCK_W = 110.0  # width at which a block of transistors is closed
BLOCK_ORDER = ("Xtrim", "Xcdac")  # the other blocks upwards, after the planned ones


def stage(k, extra=()):
    # a comparator stage, the devices on its input first, its output's last
    c = "Xcomp/"
    first = [f"{c}XS{k}/{n}" for n in ("XAZ", "XAZD")] + [c + n for n in extra]
    return first + [f"{c}XS{k}/{n}" for n in ("XNC", "XPC", "XNE", "XPE")] + [f"{c}XS{k}/*"]


QUIET = ("Xcomp/ng1", "Xcomp/pg1")  # the first stage's held starving gates, and the top plates
SPACED = ("o1", "o2", "o3")  # the stages' outputs: empty tracks beside theirs (kicks, load)
LOW = ("top", "Xcomp/ng1", "Xcomp/pg1")  # quiet nets on the lowest tracks of their channel
SHIELDED = ("Xcomp/ng1", "Xcomp/pg1", "Xtrim/x")  # quiet nets whose neighbour tracks are on VSS
# Planned blocks, from the capacitors upwards: the comparator's first stage, with its hold
# capacitors, next to the network's top plate; then stages 2 and 3, each beside its input
# capacitor, with the decision gate; then the hold and bit logic. So the high-impedance inputs
# stay short and off the spines. Patterns match instance paths.
PLAN = [
    stage(1) + ["Xcomp/XSN", "Xcomp/XSND", "Xcomp/XSP", "Xcomp/XSPD", "Xcomp/XHN", "Xcomp/XHP"],
    ["Xcomp/XCN", "Xcomp/XCP", "Xcomp/XLN", "Xcomp/XLNE", "Xcomp/XLP", "Xcomp/XLPE", "Xhi/*",
     "Xhd/*", "Xh3/*", "Xcomp/XCC1"] + stage(2, ("XH2", "XH2D", "XK2")) + ["Xcomp/XCC2"]
    + stage(3, ("XH3", "XH3D", "XK3")) + ["Xgate/*"],
    # the long delay turned round, so that its output (hold) starts at the block's left end
    ["Xhn/*", "Xhl/XO/*", "Xhl/XC", "Xhl/XN", "Xhl/XR", "Xhl/XP", "Xq/*", "Xdl/*", "Xpk/*",
     "Xdf/*", "Xsb/*", "Xmb/*", "XH?", "XT?"],
]


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        l, d = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=l, datatype=d))

    def sq(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, layer, x, y):
        l, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=5))

    # via1 with its met1 and met2 pads (0.055 / 0.085 enclosure)
    def via1(self, x, y):
        self.sq("via1", x, y, 0.15)
        self.rect("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


# ---------------------------------------------------------------- netlist

def read_spice(path, subckts):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        key = t[0].lower()
        if key == ".include":
            read_spice(os.path.join(os.path.dirname(path), t[1].strip("\"'")), subckts)
        elif key == ".subckt":
            pins = [x for x in t[2:] if "=" not in x]
            params = dict(x.split("=", 1) for x in t[2:] if "=" in x)
            current = subckts[t[1]] = dict(pins=pins, params=params, elems=[])
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current["elems"].append(t)
        # C lines (estimated wire loads) are not drawn


def value(text, params):
    text = text.strip("{}")
    try:
        return float(eval(text, {}, {k: float(v) for k, v in params.items()}))
    except NameError:
        return float(eval(text, {}, {k: value(v, params) for k, v in params.items()}))


def flatten(subckts, name, prefix="", nets=None, params=None, out=None):
    sub = subckts[name]
    nets = nets if nets is not None else {p: p for p in sub["pins"]}
    params = dict(sub["params"], **(params or {}))
    out = [] if out is None else out
    for t in sub["elems"]:
        pos = [x for x in t if "=" not in x]
        kv = {k: v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        model, conns = pos[-1], pos[1:-1]
        mapped = [nets.get(c, prefix + c) for c in conns]
        path = prefix + pos[0]
        if model in subckts:
            inner = dict(zip(subckts[model]["pins"], mapped))
            flatten(subckts, model, path + "/", inner,
                    {k: str(value(v, params)) for k, v in kv.items()}, out)
        else:
            dev = dict(path=path, model=model, nets=mapped, sub=name)
            for k in ("w", "l"):
                dev[k] = value(kv[k], params) if k in kv else None
            out.append(dev)
    return out


# ---------------------------------------------------------------- devices

def mos_geom(dev):
    w, l, nf = dev["w"], dev["l"], dev.get("nf", 1)
    # gate set back so that the S, G, D drops are DROP apart, or 1 um on a quiet net's device
    # (the autozero switches and their dummies couple to it through the drops)
    e = snap(max(0.29, (1.0 if dev.get("quiet") else 0.605) - l / 2))
    return w, l, e, snap(2 * e + nf * l + (nf - 1) * 0.58)


def mos_cols(dev, x):
    """x of the contact columns (S, D, S, ... from the left) and of the gates' left edges."""
    w, l, e, dx = mos_geom(dev)
    nf = dev.get("nf", 1)
    gates = [x + e + k * (l + 0.58) for k in range(nf)]
    cols = [x + 0.145] + [g + l + 0.29 for g in gates[:-1]] + [x + dx - 0.145]
    return cols, gates


def mos_pins(dev, x):
    """[(x, net)] of a MOSFET's drops: S, G and D (one drop for a source tied to its drain).
    Fingers drop S and D from the first two columns and the gate at the last finger."""
    d, g, s, b = dev["nets"]
    cols, gates = mos_cols(dev, x)
    pins = [(cols[0], s), (gates[-1] + dev["l"] / 2, g)]
    if s != d:
        pins.append((cols[1], d))
    return pins


def draw_mos(dr, dev, x, yref):
    """Draw one MOSFET, or parallel units as fingers, with its diff's left edge at x.
    N: diff top at yref, gate head above. P: diff bottom at yref, gate head below.
    Returns [(x, y, net)] for the drops."""
    w, l, e, dx = mos_geom(dev)
    d, g, s, b = dev["nets"]
    nf = dev.get("nf", 1)
    assert nf == 1 or s != d
    nmos = "nfet" in dev["model"]
    y0, y1 = (yref - w, yref) if nmos else (yref, yref + w)
    cols, gates = mos_cols(dev, x)
    dr.rect("diff", x, y0, x + dx, y1)
    for gl in gates:
        dr.rect("poly", gl, y0 - 0.13, gl + l, y1 + 0.13)
    if "lvt" in dev["model"]:
        dr.rect("lvtn", gates[0] - 0.18, y0 - 0.18, gates[-1] + l + 0.18, y1 + 0.18)
    # source / drain contact columns
    n = max(1, int((w - 0.29) / 0.36 + 1e-6) + 1)
    span = (n - 1) * 0.36 + 0.17
    c0 = y0 + snap((w - span) / 2 - GRID / 2)
    top = c0 + span
    vy = (top - 0.085) if nmos else (c0 + 0.085)  # via at the cut nearest the channel
    far = (y0 - 0.33, y0 - 0.07) if nmos else (y1 + 0.07, y1 + 0.33)
    drops = {pin_x for pin_x, _ in mos_pins(dev, x)}
    for k, cx in enumerate(cols):
        for i in range(n):
            cy = c0 + i * 0.36
            dr.rect("licon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            dr.rect("mcon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
        dr.rect("li", cx - 0.085, c0 - 0.08, cx + 0.085, top + 0.08)
        lo, hi = min(c0 - 0.06, vy - 0.16), max(top + 0.06, vy + 0.16)
        # sources (and a drain tied to its source) reach a met1 bar on the far side
        if k % 2 == 0 or s == d:
            lo, hi = min(lo, far[0]), max(hi, far[1])
        dr.rect("m1", cx - 0.13, lo, cx + 0.13, hi)
        if cx in drops or (k % 2 == 1 and s != d):
            dr.via1(cx, vy)
    if s == d or nf > 1:
        last_s = cols[-1] if s == d else max(cx for k, cx in enumerate(cols) if k % 2 == 0)
        dr.rect("m1", cols[0] - 0.13, far[0], last_s + 0.13, far[1])
    if nf > 1:
        # the fingers' drains joined on met2 at the via row, clear of the source's drop
        last_d = max(cx for k, cx in enumerate(cols) if k % 2 == 1)
        dr.rect("m2", cols[1] - 0.13, vy - 0.16, last_d + 0.13, vy + 0.16)
    # gate contact head, at the last finger; fingers joined by the head's poly
    gx = gates[-1] + l / 2
    lb = y1 + 0.19 if nmos else y0 - 0.235 - 0.17
    lc = lb + 0.085
    hy0, hy1 = (lb - 0.05, lb + 0.25) if nmos else (lb - 0.08, lb + 0.22)
    dr.rect("poly", min(gates[0], gx - 0.165), hy0, max(gates[-1] + l, gx + 0.165), hy1)
    for gl in gates:
        dr.rect("poly", gl, y1 if nmos else hy1, gl + l, hy0 if nmos else y0)
    dr.rect("licon", gx - 0.085, lb, gx + 0.085, lb + 0.17)
    dr.rect("npc", gx - 0.185, lb - 0.1, gx + 0.185, lb + 0.27)
    dr.rect("li", gx - 0.085, lc - 0.185, gx + 0.085, lc + 0.185)
    dr.rect("mcon", gx - 0.085, lb, gx + 0.085, lb + 0.17)
    dr.rect("m1", gx - 0.13, lc - 0.185, gx + 0.13, lc + 0.185)
    dr.via1(gx, lc)
    ys = {cols[0]: vy, gx: lc}
    ys.setdefault(cols[1], vy)
    return [(px, ys[px], net) for px, net in mos_pins(dev, x)], (y0, y1)


RES_END = 2.08


def draw_res(dr, dev, x, yc):
    """res_high_po lying along x, body centred at y = yc; returns its two drops."""
    L = dev["l"]
    a, bnet = res_nets(dev)
    x1 = x + L + 2 * RES_END
    dr.rect("poly", x, yc - 0.175, x1, yc + 0.175)
    dr.rect("polyres", x + RES_END, yc - 0.175, x1 - RES_END, yc + 0.175)
    dr.rect("rpm", x - 0.2, yc - 0.635, x1 + 0.2, yc + 0.635)
    dr.rect("psdm", x - 0.11, yc - 0.285, x1 + 0.11, yc + 0.285)
    dr.rect("npc", x - 0.095, yc - 0.27, x1 + 0.095, yc + 0.27)
    terms = []
    for h0, net in ((x + 0.08, a), (x1 - 0.08 - 2.0, bnet)):
        dr.rect("licon", h0, yc - 0.095, h0 + 2.0, yc + 0.095)
        dr.rect("li", h0 - 0.08, yc - 0.175, h0 + 2.08, yc + 0.175)
        for i in range(6):
            mx = h0 + 0.015 + i * 0.36
            dr.rect("mcon", mx, yc - 0.085, mx + 0.17, yc + 0.085)
        dr.rect("m1", h0 - 0.05, yc - 0.13, h0 + 2.05, yc + 0.13)
        hx = h0 + 1.0
        dr.via1(hx, yc)
        terms.append((hx, yc, net))
    return terms, x1 - x


def res_nets(dev):
    return dev["nets"][1::-1] if dev.get("flip") else dev["nets"][:2]


def draw_tap(dr, x, y, kind):
    dr.sq("tap", x, y, 0.41)
    dr.sq("licon", x, y, 0.17)
    dr.sq("nsdm" if kind == "n" else "psdm", x, y, 0.66)
    dr.sq("li", x, y, 0.33)
    dr.sq("mcon", x, y, 0.17)
    dr.sq("m1", x, y, 0.33)


# ---------------------------------------------------------------- capacitors

def draw_mim(dr, x, y, w, l, tie=False):
    """cap_mim_m3_1 with its capm's lower left corner at (x, y). A tab under the plate holds the
    bottom via2 at (x + w/2, y - 0.85); a dummy (tie) also ties its top to its plate there."""
    ux = x + w / 2
    dr.rect("capm", x, y, x + w, y + l)
    dr.rect("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    dr.rect("m3", ux - 0.2, y - 1.05, ux + 0.2, y - 0.2)
    # via3 array: 0.2 cuts at pitch 0.4, at least 0.2 in from the capm; met4 0.1 round it
    nx = int((w - 0.6) / 0.4 + 1e-6) + 1
    ny = int((l - 0.6) / 0.4 + 1e-6) + 1
    ox = x + snap((w - (nx - 1) * 0.4 - 0.2) / 2)
    oy = y + snap((l - (ny - 1) * 0.4 - 0.2) / 2)
    for i in range(nx):
        for j in range(ny):
            dr.rect("via3", ox + i * 0.4, oy + j * 0.4, ox + i * 0.4 + 0.2, oy + j * 0.4 + 0.2)
    dr.rect("m4", ox - 0.1, oy - 0.1, ox + (nx - 1) * 0.4 + 0.3, oy + (ny - 1) * 0.4 + 0.3)
    dr.sq("via2", ux, y - 0.85, 0.2)
    dr.rect("m2", ux - 0.14, y - 0.85 - 0.185, ux + 0.14, y - 0.85 + 0.185)
    if tie:
        dr.sq("via3", ux, y - 0.5, 0.2)
        dr.rect("m4", ux - 0.2, y - 0.665, ux + 0.2, y + 0.5)
    return ux


def draw_top_exit(dr, x, xp, y):
    """Join the top plate of the capm at (x, y) on met4 to a met3 strip at xp, 1.6 past
    the capm (capm.11), with a via2 at the height of the bottom plate's."""
    dr.rect("m3", xp - 0.2, y - 1.05, xp + 0.2, y + 0.7)
    dr.sq("via3", xp, y + 0.5, 0.2)
    dr.sq("via2", xp, y - 0.85, 0.2)
    dr.rect("m2", xp - 0.14, y - 0.85 - 0.185, xp + 0.14, y - 0.85 + 0.185)
    dr.rect("m4", x + 0.3, y + 0.3, xp + 0.2, y + 0.7)


def cap_pins(d, x):
    """x of the top and bottom drops of a capacitor in a slot of a block starting at x."""
    return x + 0.6 + d["w"] + 1.8, x + 0.6 + d["w"] / 2


# ---------------------------------------------------------------- layout

class Layout:
    def __init__(self, top, devices, ports):
        self.dr = Drawing(top)
        self.ports = ports
        self.devs = devices
        self.conn = {}    # net -> the y of each met1 track or rail that ends on its spine
        self.spine = {}   # net -> x
        self.segments = []  # (net, y, x0, x1) of every met1 track
        self.tracky = {}  # net -> a point on one of its tracks, for a port's label

    # one met1 track from x0 to x1 at y (the drops put their own vias on it)
    def track(self, net, y, x0, x1):
        self.dr.rect("m1", x0 - 0.16, y - 0.13, x1 + 0.16, y + 0.13)
        self.segments.append((net, y, x0 - 0.16, x1 + 0.16))
        self.tracky.setdefault(net, (x0, y))
        if net in self.spine:
            self.conn.setdefault(net, []).append(y)

    def build(self):
        # top plates and held bias nodes are high-impedance: empty (or VSS) tracks beside
        # theirs, empty spine slots beside their spines, and wider drops on their devices
        self.quiet = {c["nets"][0] for c in self.devs if "cap_" in c["model"]} | set(QUIET)
        for d in self.devs:
            d["quiet"] = "fet" in d["model"] and bool(self.quiet & set(d["nets"][:3]))
        self.quiet |= set(SPACED)
        mos = [d for d in self.devs if "fet" in d["model"] or "res_" in d["model"]]
        caps = [d for d in self.devs if "cap_mim" in d["model"]]
        for d in mos:
            if "fet" in d["model"]:
                want = "VSS" if "nfet" in d["model"] else "VDD"
                assert d["nets"][3] == want, (d["path"], "bulk must be " + want)
        # planned blocks first, then the rest split by large top-level instance and by width
        planned = [[] for _ in PLAN]
        for i, pats in enumerate(PLAN):
            for pat in pats:
                for d in self.devs:
                    if fnmatch.fnmatchcase(d["path"], pat) and not any(d in b for b in planned):
                        planned[i].append(d)
        taken = {id(d) for b in planned for d in b}
        caps = [d for d in caps if id(d) not in taken]
        rest = [d for d in mos if id(d) not in taken]
        count = {}
        for d in rest:
            count[d["path"].split("/")[0]] = count.get(d["path"].split("/")[0], 0) + 1
        blocks, cur, width, grp = [], [], 0.0, None
        for d in rest:
            g = d["path"].split("/")[0]
            g = g if count[g] >= 20 else ""
            wd = self.slot(d)
            if cur and (g != grp or width + wd > BLOCK_W):
                blocks.append(cur)
                cur, width = [], 0.0
            cur.append(d)
            width += wd
            grp = g
        if cur:
            blocks.append(cur)
        rank = lambda b: BLOCK_ORDER.index(b[0]["path"].split("/")[0]) \
            if b[0]["path"].split("/")[0] in BLOCK_ORDER else len(BLOCK_ORDER)
        blocks = [b for b in planned if b] + sorted(blocks, key=rank)
        rows = self.cap_rows(caps)
        # nets seen by more than one group of tracks get a spine, at the left of everything,
        # or at the right for nets between blocks whose devices sit nearer the right end
        seen = {}
        for i, b in enumerate(blocks):
            for d in b:
                for n in d["nets"][:2 if "cap_" in d["model"] else 3]:
                    seen.setdefault(n, set()).add(("b", i))
            for n in ("VSS", "VDD"):
                seen.setdefault(n, set()).add(("rail", i))
        incaps = set()
        for i, r in enumerate(rows):
            for k, ns in enumerate(r["netsets"]):
                incaps |= ns
                for n in ns:
                    seen.setdefault(n, set()).add(("r", i, k))
        glob = [n for n in ("VSS", "VDD") if n in seen]
        glob += sorted(n for n, s in seen.items() if len(s) > 1 and n not in glob)
        pins = [self.place(b, 0.0)[1] for b in blocks]
        wmax = max([sum(self.slot(d) for d in b) for b in blocks] + [0.0])
        right = set()
        for n in glob:
            if n in incaps or n in ("VSS", "VDD"):
                continue
            xs = [p[n] for p in pins if n in p]
            if sum(wmax - min(x) for x in xs) < sum(max(x) for x in xs):
                right.add(n)
        slot = 0
        for n in glob:
            if n not in right:
                slot += n in self.quiet
                self.spine[n] = 0.5 + slot * DROP
                slot += 1 + (n in self.quiet)
        x0 = 0.5 + slot * DROP + 1.0
        for i, n in enumerate(sorted(right)):
            self.spine[n] = x0 + wmax + 1.0 + i * DROP
        self.x0 = x0
        y = 0.0
        for b in blocks:
            y = self.draw_block(b, x0, y) + 0.3
        self.ytop = y
        y = -1.0
        for r in rows:
            y = r["draw"](x0, y)[0] - 0.5
        self.draw_spines()
        self.draw_ports()
        return self.dr.cell

    def slot(self, d):
        if "res_" in d["model"]:
            return d["l"] + 2 * RES_END + 2.4
        if "cap_" in d["model"]:
            return d["w"] + 3.4
        return mos_geom(d)[3] + 0.34

    # ------------------------------------------------ transistor block
    def place(self, devs, x0):
        """Slots along x from x0: the devices' places and each net's drop x positions."""
        # N and P devices take turns in one sequence of slots
        places, x = [], x0
        for d in devs:
            inset = 1.2 if "res_" in d["model"] else 0.17 if "fet" in d["model"] else 0.0
            places.append((d, x + inset))
            x += self.slot(d)
        pins = {}
        for d, px in places:
            if "res_" in d["model"]:
                # ends turned so that the end whose net is already in the block is on the left
                d["flip"] = d["nets"][1] in pins and d["nets"][0] not in pins
                xs = [px + 0.08 + 1.0, px + d["l"] + 2 * RES_END - 1.08]
                for xx, n in zip(xs, res_nets(d)):
                    pins.setdefault(n, []).append(xx)
            elif "cap_" in d["model"]:
                for xx, n in zip(cap_pins(d, px), d["nets"]):
                    pins.setdefault(n, []).append(xx)
            else:
                for xx, n in mos_pins(d, px):
                    pins.setdefault(n, []).append(xx)
        return places, pins

    def draw_block(self, devs, x0, yb):
        dr = self.dr
        wn = max([d["w"] for d in devs if "nfet" in d["model"]] + [1.0])
        wp = max([d["w"] for d in devs if "pfet" in d["model"]] + [0.42])
        ytap = yb + 0.5
        ynt = yb + 1.2 + wn
        places, pins = self.place(devs, x0)
        x1 = x0 + sum(self.slot(d) for d in devs)
        # tracks: left-edge packing
        spans = []
        for n, xs in pins.items():
            sx = self.spine.get(n)
            if sx is None:
                spans.append((min(xs), max(xs), n))
            elif sx < x0:
                spans.append((sx, max(xs), n))
            else:
                spans.append((min(xs), sx, n))
        # the LOW nets take the lowest tracks, a track each: their drops from the N row are
        # then the shortest, and an autozero switch and its dummy see the same lengths
        spans.sort(key=lambda sp: (sp[2] not in LOW, sp))
        ends, where = [], {}
        for lo, hi, n in spans:
            for t, end in enumerate(ends):
                if n in LOW or any(m in LOW and where[m] == t for m in where):
                    continue
                if end + 0.16 + 0.16 + 0.14 <= lo:
                    ends[t] = hi
                    break
            else:
                t = len(ends)
                ends.append(hi)
            where[n] = t
        # an empty track on each side of a quiet net's track (VSS ones for SHIELDED nets, below)
        busy = {where[n] for n in where if n in self.quiet}
        index, k = {}, 0
        for t in range(len(ends)):
            k += t in busy and (t - 1) not in busy and t > 0
            index[t] = k
            k += 1 + (t in busy)
        where = {n: index[t] for n, t in where.items()}
        ntr = k
        ytrack = lambda t: ynt + 0.9 + t * TRACK
        ypb = ytrack(ntr - 1) + 0.95
        ytp = ypb + wp + 0.65
        # draw devices and drops
        ytop = ytp + 0.6
        nx = [(px, px + mos_geom(d)[3]) for d, px in places if "nfet" in d["model"]]
        px_ = [(px, px + mos_geom(d)[3]) for d, px in places if "pfet" in d["model"]]
        res_places = [(d, px) for d, px in places if "res_" in d["model"]]
        nlo = ynt
        for d, px in places:
            if "res_" in d["model"]:
                terms, _ = draw_res(dr, d, px, ynt - 0.6)
            elif "cap_" in d["model"]:
                # above the P row; its two drops come down through the empty slot
                yc = ytp + 0.6 + 1.2
                xt, xb = cap_pins(d, px)
                draw_mim(dr, xb - d["w"] / 2, yc, d["w"], d["l"])
                draw_top_exit(dr, xb - d["w"] / 2, xt, yc)
                terms = [(xt, yc - 0.85, d["nets"][0]), (xb, yc - 0.85, d["nets"][1])]
                ytop = max(ytop, yc + d["l"] + 0.2)
            else:
                terms, (ya, yb_) = draw_mos(dr, d, px, ynt if "nfet" in d["model"] else ypb)
                if "nfet" in d["model"]:
                    nlo = min(nlo, ya)
            for tx, ty, net in terms:
                yt = ytrack(where[net])
                if ty < yt:
                    dr.rect("m2", tx - 0.13, ty, tx + 0.13, yt + 0.16)
                else:
                    dr.rect("m2", tx - 0.13, yt - 0.16, tx + 0.13, ty)
                dr.sq("via1", tx, yt, 0.15)
        for lo, hi, n in spans:
            self.track(n, ytrack(where[n]), lo, hi)
        shields = {}
        for lo, hi, n in spans:
            if n in SHIELDED:
                for u in (where[n] - 1, where[n] + 1):
                    if 0 < u < ntr and u not in where.values():
                        shields[u] = max(shields.get(u, 0.0), hi)
        for u, hi in shields.items():
            self.track("VSS", ytrack(u), self.spine["VSS"], hi)
        # implants: one nsdm and one psdm over each row, cut around the resistor
        cuts = [(px - 0.6, px + d["l"] + 2 * RES_END + 0.6) for d, px in res_places]
        for boxes, layer, ya, yb2 in ((nx, "nsdm", nlo - 0.125, ynt + 0.125),
                                      (px_, "psdm", ypb - 0.125, ypb + wp + 0.125)):
            if not boxes:
                continue
            segs = [[boxes[0][0] - 0.125, boxes[0][1] + 0.125]]
            for a, b in boxes[1:]:
                if any(segs[-1][1] < c0 < a for c0, c1 in cuts):
                    segs.append([a - 0.125, b + 0.125])
                else:
                    segs[-1][1] = b + 0.125
            for a, b in segs:
                dr.rect(layer, a, ya, b, yb2)
        # taps and rails
        xt = x0 + 0.5
        while xt < x1:
            if not any(c0 - 0.6 < xt < c1 + 0.6 for c0, c1 in cuts):
                draw_tap(dr, xt, ytap, "p")
            draw_tap(dr, xt, ytp, "n")
            xt += 5.0
        for net, yr in (("VSS", ytap), ("VDD", ytp)):
            dr.rect("m1", self.spine[net] - 0.16, yr - 0.165, x1, yr + 0.165)
            self.conn.setdefault(net, []).append(yr)
        dr.rect("nwell", x0 - 0.5, ypb - 0.4, x1 + 0.5, ytp + 0.6)
        return ytop

    # ------------------------------------------------ capacitor rows
    def cap_rows(self, caps):
        """Rows of capacitors, drawn downwards under the blocks, a row for each top net: the
        trim's coupling units (on the network's top plate), the network, the trim array."""
        cdac = [c for c in caps if c["sub"] == "cdac"]
        top = cdac[0]["nets"][0] if cdac else None
        bytop = {}
        for c in caps:
            if c["sub"] != "cdac":
                bytop.setdefault(c["nets"][0], []).append(c)
        rows = []
        for t, cs in sorted(bytop.items(), key=lambda kv: (len(kv[1]), kv[0] != top)):
            cs.sort(key=lambda c: (c["w"] * c["l"], c["nets"][1]))
            units = [(c["w"], c["l"], c["nets"][1], False) for c in cs]
            rows.append(self.cap_row(units, t, pitch=None, exit_right=True))
        if cdac:
            # after the rows of one to three capacitors
            k = sum(1 for cs in bytop.values() if len(cs) <= 3)
            rows.insert(k, self.cdac_array(cdac))
        return rows

    def cdac_array(self, cdac):
        core = CDAC_MAP.split()
        tops = {c["nets"][0] for c in cdac}
        assert len(tops) == 1
        top = tops.pop()
        prefix = cdac[0]["path"].rsplit("/", 1)[0] + "/" if "/" in cdac[0]["path"] else ""
        want, drawn, grid = {}, {}, []
        for c in cdac:
            want[c["nets"][1]] = want.get(c["nets"][1], 0) + 1
        n = len(core) + 2
        for r in range(n):
            row = []
            for c in range(n):
                if r in (0, n - 1) or c in (0, n - 1):
                    row.append((1.0, 1.0, "VSS", True))    # ring dummy, both plates on VSS
                else:
                    ch = core[r - 1][c - 1]
                    net = prefix + ("bd" if ch == "D" else "b" + ch)
                    drawn[net] = drawn.get(net, 0) + 1
                    row.append((1.0, 1.0, net, False))
            grid.append(row)
        if drawn != want:
            print("warning: the network's map differs from the schematic:", drawn, want)
        ntr = max(len({u[2] for u in row}) for row in grid)
        rows = [self.cap_row(units, top, pitch=2.6, exit_right=False, ntr=ntr, mesh=True)
                for units in grid]

        def draw(x0, y):
            # top plates: the core rows' met4 straps meet a met4 spine in the gap between the
            # two middle columns, which leaves the array over its top ring row
            dr = self.dr
            xs = x0 + 0.2 + (n // 2 - 1) * 2.6 + 1.0 + 0.8
            y0, yt = y, y - 0.3
            self.track(top, yt, self.spine.get(top, xs), xs)
            dr.sq("via1", xs, yt, 0.15)
            dr.rect("m2", xs - 0.14, y - 0.8 - 0.185, xs + 0.14, yt + 0.16)
            dr.sq("via2", xs, y - 0.8, 0.2)
            dr.rect("m3", xs - 0.2, y - 1.35, xs + 0.2, y - 0.6)
            dr.sq("via3", xs, y - 1.15, 0.2)
            y -= 1.35 + 1.34           # capm.11: the pad 1.34 from any capm
            straps, spans = [], []
            for r in rows:
                ytop_r = y
                y, (ys, yc) = r["draw"](x0, y)
                straps.append(ys)
                spans.append((yc, y))
                y -= 0.5
            dr.rect("m4", xs - 0.2, straps[-2] - 0.2, xs + 0.2, y0 - 1.15 + 0.2)
            # the spine crosses the bottom plates' tracks under the core rows above the last:
            # a VSS met2 sheet under it there, tied to the row's VSS track (the first)
            for yc, ylow in spans[1:-2]:
                dr.rect("m2", xs - 0.8, ylow + 0.3 - 0.35, xs + 0.8, yc - 1.35 + 0.35)
                dr.sq("via1", xs, yc - 1.35, 0.15)
            return y, None
        return dict(netsets=[r["netsets"][0] for r in rows] + [{top}], draw=draw)

    def cap_row(self, units, top, pitch, exit_right, ntr=0, mesh=False):
        """Units bottom-aligned in a row; under it one met1 track a net (bottoms, and the
        top where it leaves at the right end of the row)."""
        nets = sorted({u[2] for u in units} | ({top} if exit_right else set()))
        # a VSS track on each side of a quiet net's
        slots = []
        for n in nets:
            q = n in self.quiet
            if q and (not slots or slots[-1] != "VSS*"):
                slots.append("VSS*")
            slots.append(n)
            if q:
                slots.append("VSS*")
        ntr = max(ntr, len(slots))
        hmax = max(u[1] for u in units)
        l_max = hmax

        def draw(x0, ytop):
            dr = self.dr
            y = ytop - 0.2 - hmax          # capm bottom
            x = x0 + 0.2
            stubs, strap = [], []
            for w, l, net, tie in units:
                ux = draw_mim(dr, x, y, w, l, tie)
                stubs.append((ux, net))
                if not tie:
                    strap.append((x, x + w))
                x += pitch if pitch else w + 1.6
            ys = y + 0.5
            if strap and mesh:
                # every unit alike: the strap runs on to the middle of the gap past each end
                # unit, and a short met4 rib stands in every gap beside the row's plates (as
                # the spine does in the middle gap), so each plate sees top metal on both sides
                gaps = [strap[0][0] - 0.8] + [b + 0.8 for a, b in strap]
                for gx in gaps:
                    dr.rect("m4", gx - 0.2, y - 1.0, gx + 0.2, y + l_max + 0.3)
                dr.rect("m4", gaps[0] - 0.2, ys - 0.2, gaps[-1] + 0.2, ys + 0.2)
            elif strap:
                xa, xb = strap[0][0] + 0.3, strap[-1][1] - 0.3
                if exit_right:
                    # the top net goes down at a met3 strip 1.6 past the last capm
                    xp = strap[-1][1] + 1.6 + 0.2
                    dr.rect("m3", xp - 0.2, y - 1.05, xp + 0.2, ys + 0.2)
                    dr.sq("via3", xp, ys, 0.2)
                    dr.sq("via2", xp, y - 0.85, 0.2)
                    dr.rect("m2", xp - 0.14, y - 0.85 - 0.185, xp + 0.14, y - 0.85 + 0.185)
                    stubs.append((xp, top))
                    xb = xp + 0.2
                dr.rect("m4", xa, ys - 0.2, xb, ys + 0.2)
            yt = {n: y - 1.35 - i * 0.44 for i, n in enumerate(slots) if n != "VSS*"}
            for sx, net in stubs:
                dr.rect("m2", sx - 0.14, yt[net] - 0.16, sx + 0.14, y - 0.85)
                dr.sq("via1", sx, yt[net], 0.15)
            for net in nets:
                xs = [sx for sx, n in stubs if n == net]
                self.track(net, yt[net], self.spine.get(net, min(xs)), max(xs))
            for i, n in enumerate(slots):
                if n == "VSS*":
                    xs = [sx for sx, m in stubs if m in slots[max(0, i - 1):i + 2]]
                    self.track("VSS", y - 1.35 - i * 0.44, self.spine["VSS"], max(xs))
            return y - 1.35 - (ntr - 1) * 0.44 - 0.13 - 0.3, (ys, y)
        return dict(netsets=[set(nets)], draw=draw)

    # ------------------------------------------------ spines and ports
    def draw_spines(self):
        for net, x in self.spine.items():
            ys = self.conn.get(net, [])
            if not ys:
                continue
            self.dr.rect("m2", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
            for y in ys:
                self.dr.sq("via1", x, y, 0.15)
            if net in SHIELDED:
                self.shield_spine(min(ys) - 0.16, max(ys) + 0.16, x)

    def shield_spine(self, y0, y1, x):
        """VSS met2 in the empty slots beside a shielded net's spine, tied down at every VSS track
        that crosses it. A long spine beside another net's coupled that net into the trim node
        (11 fF from the half-step plate's spine, four times the half step's own unit)."""
        for sx in (x - DROP, x + DROP):
            ties = [y for net, y, a, b in self.segments
                    if net == "VSS" and y0 + 0.2 <= y <= y1 - 0.2 and a <= sx - 0.2 and b >= sx + 0.2]
            if not ties:
                continue
            self.dr.rect("m2", sx - 0.13, y0, sx + 0.13, y1)
            for y in ties:
                self.dr.sq("via1", sx, y, 0.15)

    def draw_ports(self):
        xfree = self.x0
        for p in self.ports:
            if p in self.spine:
                ys = self.conn[p]
                self.dr.label(p, "m2", self.spine[p], (min(ys) + max(ys)) / 2)
            elif p in self.tracky:
                x, y = self.tracky[p]
                self.dr.label(p, "m1", x, y)
            else:
                # a port that the circuit leaves unconnected: a labelled piece of met1
                y = self.ytop + 1.0
                self.dr.rect("m1", xfree - 0.3, y - 0.2, xfree + 0.3, y + 0.2)
                self.dr.label(p, "m1", xfree, y)
                xfree += 1.5


def merge_parallel(devices):
    """Parallel MOSFET units of one instance (same model, w, l and nets) become the fingers of
    one device: LVS sees them apart as in the schematic, with each finger's own width, and
    the drawing needs one set of drops. Capacitor units stay separate."""
    out, seen = [], {}
    for d in devices:
        if "fet" not in d["model"]:
            out.append(d)
            continue
        dd, g, ss, b = d["nets"]
        key = (d["path"].rsplit("/", 1)[0] if "/" in d["path"] else "", d["model"], d["w"],
               d["l"], g, b, frozenset((dd, ss)))
        if key in seen and dd != ss:
            seen[key]["nf"] = seen[key].get("nf", 1) + 1
        else:
            seen[key] = dict(d)
            out.append(seen[key])
    return out


def main():
    args = sys.argv[1:]
    top = args[args.index("--cell") + 1] if "--cell" in args else "slice"
    out = args[args.index("--out") + 1] if "--out" in args \
        else os.path.join(ROOT, "build/gds", top + ".gds")
    subckts = {}
    read_spice(os.path.join(ROOT, "cells/slice.spice"), subckts)
    devices = merge_parallel(flatten(subckts, top))
    lay = Layout(top, devices, subckts[top]["pins"])
    cell = lay.build()
    lib = gdstk.Library()
    lib.add(cell)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    bb = cell.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"{out}: {len(devices)} devices, {w:.1f} x {h:.1f} um")


if __name__ == "__main__":
    main()
