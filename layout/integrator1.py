# ==========================================================================
# integrator1.py  draws integrator1 from the kit's PCells
# ==========================================================================
# klayout -zz -r layout/integrator1.py, with KLAYOUT_PATH on the kit
import os
import re
import sys

import pya

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.environ.get("INTEGRATOR1_NETLIST", os.path.join(ROOT, "spice/integrator1.sp"))
GDS     = os.environ.get("INTEGRATOR1_GDS", os.path.join(ROOT, "build/layout/integrator1.gds"))
TOP     = "integrator1"

# --------------------------------------------------------------------------
# Rules in um
# --------------------------------------------------------------------------
SLOT_GAP   = 0.6    # between devices of one row
SPINE_GAP  = 1.2    # between Metal4 spines
WELL_GAP   = 2.4    # between wells on different nets
CAP_GAP    = 1.4    # between MIM bottom plates
TRACK      = 0.24   # Metal3 track width
PITCH      = 0.8    # Metal3 track pitch
RISER      = 0.2    # Metal2 and Metal4 riser width
RISER_STEP = 0.5    # between risers of one device
TAP_EVERY  = 12.0   # device width between substrate ties

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m3text": (30, 25)}

# --------------------------------------------------------------------------
# Splits and placement
# --------------------------------------------------------------------------
# Large devices are drawn as equal parallel pieces, so that the pairs can
# interleave and every P+ diffusion stays within 20 um of a well tie. Each
# piece keeps an even finger count, so that its drain stripes are all shared
# and the outer stripes are sources.
SPLITS = {"xa.xmt": 4, "xa.xhn.xm": 2, "xa.xhp.xm": 2, "xa.xhn.xmp": 4, "xa.xhp.xmp": 4, "xa.xhn.xmn": 4, "xa.xhp.xmn": 4}


def pieces(name, order):
    """Interleaved pieces of a pair: order such as 'abba' names a and b in turn."""
    count = {}
    out = []
    for letter in order.split():
        device = name[letter]
        out.append(f"{device}#{count.setdefault(device, 0)}")
        count[device] += 1
    return " ".join(out)


def unit_row(kind):
    """The four units with their DAC gates and the ramp drivers gathered in the middle, which keeps the ramps short."""
    outer = {"n": "xsp xrpn xin xrnn xsn", "p": "xip xrpp xrnp"}[kind].split()
    gates = {"n": "xgpn xgnn", "p": "xgpp xgnp"}[kind].split()
    ramps = {"n": "xrd1 xdn xrw2 xrs2", "p": "xrs1 xrw1 xdp xru2"}[kind]
    side = lambda units: " ".join(f"xu{k}.{n}" for k in units for n in outer)
    middle = lambda units: " ".join(f"xu{k}.{n}" for k in units for n in gates)
    return " ".join([side((0, 1)), middle((0, 1)), ramps, middle((2, 3)), side((2, 3))])


# Cs units a, b (P, N), Ci units c, d (P, N), dummies x; ring of dummies around
ARRAY = ["c a c d b d",
         "c d a b c d",
         "d c b a d c",
         "x b d c a x"]

ROWS = [
    ("n", unit_row("n")),
    ("c", "xcr1 xcr2"),
    ("p", unit_row("p")),
    ("n", "xbp.xm4 xbp.xm1 xbp.xm5 xbp.xm7 xbp.xm8 xbn.xm8 xbn.xm7 xbn.xm5 xbn.xm1 xbn.xm4"),
    ("p", "xbp.xm2 xbp.xm3 xbp.xm6 xbn.xm6 xbn.xm3 xbn.xm2"),
    ("c", "xbp.xcb xcbp xcbc xcd xcbn xbn.xcb"),
    ("p", pieces({"a": "xa.xhn.xmp", "b": "xa.xhp.xmp"}, "a b b a a b b a")),
    ("p", "xa.xr1p xa.xs1p xa.xhn.xmb xa.xhn.xmpc xa.xhp.xmpc xa.xhp.xmb xa.xs2p xa.xr2p"),
    ("c", "xa.xhn.xcb xa.xcc1 xa.xcs1 xcl xa.xcs2 xa.xcc2 xa.xhp.xcb"),
    ("n", "xa.xr1n xa.xs1n xa.xr3 xa.xhn.xma xa.xhn.xmc xa.xs3 xa.xs4 xa.xhp.xmc xa.xhp.xma xa.xs2n xa.xr2n"),
    ("n", pieces({"a": "xa.xhn.xmn", "b": "xa.xhp.xmn"}, "a b b a a b b a")),
    ("p", "xa.xmt#0 xa.xmt#1 " + pieces({"a": "xa.xhn.xm", "b": "xa.xhp.xm"}, "a b b a") + " xa.xmt#2 xa.xmt#3"),
    ("n", "xtp2 xtp1 xrvp xro1 xro3 xrvn xtn1 xtn2"),
    ("p", "xro2 xro4"),
    ("leftover", "n"),
    ("leftover", "p"),
    ("leftover", "c"),
    ("array", ""),
]


def fail(message):
    print(f"integrator1.py: {message}", file=sys.stderr)
    os._exit(1)


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------
def read_netlist(path):
    """{subcircuit: (ports, [(name, nodes, model, params)])}; ideal elements are skipped."""
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    subcircuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = subcircuits[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            params = dict(w.split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            current[1].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, top):
    devices = {}

    def walk(name, prefix, nets):
        ports, elements = subcircuits[name]
        for element, nodes, model, params in elements:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                inner = dict(zip(subcircuits[model][0], mapped))
                walk(model, prefix + element + ".", inner)
            else:
                devices[prefix + element] = (model, mapped, params)

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return devices, subcircuits[top][0]


def micron(text):
    """A SPICE length in um; a bare number is in metres."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unm]?)", text)
    if not match:
        fail(f"cannot read the length {text}")
    return float(match[1]) * {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match[2]]


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.index["m3text"]).insert(pya.DText(text, pya.DTrans(x, y)))

    def pcell(self, name, x, y, **params):
        """Place a kit PCell; the cell is made once per parameter set."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"the kit has no PCell {name}")
            self.cache[key] = cell
        cell = self.cache[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes(self, cell, layer):
        boxes = {(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in cell.shapes(self.index[layer]).each())}
        return sorted(boxes)


class Row:
    """Devices side by side; each pin is a Metal1 or Metal5 pad at (x, y) that a riser takes up."""

    def __init__(self, kind, y):
        self.kind, self.y, self.pins, self.top_y, self.wells = kind, y, [], y, []


def draw_mos(drawing, row, x, model, nets, params, fraction):
    """One transistor at x: gate bar below, source bar below, drain bar above."""
    w, l, ng = micron(params["w"]) / fraction, micron(params["l"]), int(params.get("ng", "1"))
    ng = max(1, ng // fraction)
    finger = w / ng
    y = row.y + 1.6
    cell = drawing.pcell("pmos" if model.endswith("pmos") else "nmos", x, y,
                         w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
    stripes = [b for b in drawing.shapes(cell, "m1") if b[1] == 0 and abs(b[3] - finger * 1000) < 2]
    fingers = drawing.shapes(cell, "poly")
    if len(stripes) != ng + 1 or len(fingers) != ng:
        fail(f"unexpected PCell for {model} {params}")
    active = max(b[2] for b in drawing.shapes(cell, "activ")) / 1000
    width = max(active, 3 * RISER_STEP + 0.1)
    left, right = x, x + width
    drain, gate, source = nets[0], nets[1], nets[2]

    # source and drain stripes out to their bars
    for n, (x0, _, x1, _) in enumerate(stripes):
        x0, x1 = x + x0 / 1000, x + x1 / 1000
        if n % 2 == 0:
            drawing.box("m1", x0, y - 0.4, x1, y)
        else:
            drawing.box("m1", x0, y + finger, x1, y + finger + 0.4)
    drawing.box("m1", left, y - 0.55, right, y - 0.25)
    drawing.box("m1", left, y + finger + 0.25, right, y + finger + 0.55)

    # gate fingers joined by a contacted poly bar
    xs = [(x + b[0] / 1000, x + b[2] / 1000) for b in fingers]
    for x0, x1 in xs:
        drawing.box("poly", x0, y - 1.0, x1, y - 0.15)
    bar0, bar1 = xs[0][0], xs[-1][1]
    if bar1 - bar0 < 0.4:
        middle = (bar0 + bar1) / 2
        bar0, bar1 = middle - 0.2, middle + 0.2
    drawing.box("poly", bar0, y - 1.31, bar1, y - 0.95)
    for x0, x1 in xs:
        drawing.square("cont", (x0 + x1) / 2, y - 1.13, 0.16)
    drawing.box("m1", left, y - 1.31, right, y - 0.95)

    row.pins += [(gate, left + 0.25, y - 1.13), (source, left + 0.25 + RISER_STEP, y - 0.4),
                 (drain, left + 0.25 + 2 * RISER_STEP, y + finger + 0.4)]
    row.top_y = max(row.top_y, y + finger + 0.9)
    return width


def draw_tap(drawing, row, x, net):
    y = row.y + 1.6
    if row.kind == "p":
        # The ntap1 PCell's own nBuLay square leaves slivers under NBL.a
        # against the buried layer that the deck grows in wide wells, so the
        # well tie is drawn here with the PCell's Activ, contacts and Metal1.
        drawing.box("activ", x, y, x + 1.0, y + 1.0)
        for cx in (0.3, 0.7):
            for cy in (0.3, 0.7):
                drawing.square("cont", x + cx, y + cy, 0.16)
        drawing.box("m1", x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    else:
        drawing.pcell("ptap1", x, y, w="1u", l="1u")
    row.pins.append((net, x + 0.5, y + 0.5))
    row.top_y = max(row.top_y, y + 1.84)
    return 1.0


def draw_cap(drawing, row, x, nets, side):
    """A MIM with its bottom plate out to the left and its top plate out to the right, both up on Metal4."""
    y = row.y + 1.0
    drawing.pcell("cmim", x + 0.6, y + 0.6, w=f"{side:.3f}u", l=f"{side:.3f}u")
    x0, y0, top = x + 0.6, y + 0.6, y + 0.6 + side

    # bottom plate tab
    drawing.box("m5", x0, top, x0 + 0.6, top + 1.6)
    drawing.square("via4", x0 + 0.3, top + 1.3, 0.19)
    row.pins.append((nets[1], x0 + 0.3, top + 1.3))

    # top plate strip, through TopVia1 onto a Metal5 pad
    right = x0 + side - 0.03
    drawing.box("tm1", right - 1.7, top - 2.0, right, top + 2.2)
    drawing.square("topvia1", right - 0.85, top + 1.57, 0.42)
    drawing.box("m5", right - 2.6, top + 1.0, right, top + 2.1)
    drawing.square("via4", right - 2.3, top + 1.55, 0.19)
    row.pins.append((nets[0], right - 2.3, top + 1.55))
    row.top_y = max(row.top_y, top + 2.6)
    return side + 1.2


def place(drawing, devices, starts):
    """Yields each row as drawn and takes the height at which the next one starts."""
    rows, y = [], 0.0
    for kind, names in ROWS:
        if kind == "leftover":
            kind, model = names, {"n": "nmos", "p": "pmos", "c": "cap"}[names]
            names = " ".join(name for name in sorted(devices) if model in devices[name][0]
                             and not re.match(r"xu\d\.xc[pn]$|xci[pn]\d$", name))
            if not names:
                continue
            print(f"integrator1.py: not in the floorplan, drawn in a row of their own: {names}", file=sys.stderr)
        if kind == "array":
            core = [line.split() for line in reversed(ARRAY)]
            ring = [["x"] * (len(core[0]) + 2)] + [["x"] + line + ["x"] for line in core] + [["x"] * (len(core[0]) + 2)]
            used = {"a": iter(f"xu{k}.xcp" for k in range(4)), "b": iter(f"xu{k}.xcn" for k in range(4)),
                    "c": iter(f"xcip{k}" for k in range(7)), "d": iter(f"xcin{k}" for k in range(7))}
            for letters in ring:
                row = Row("c", y)
                x = starts(len(rows))
                for letter in letters:
                    if letter == "x":
                        x += draw_cap(drawing, row, x, ["vss", "vss"], 17.7) + CAP_GAP
                    else:
                        model, nets, params = devices.pop(next(used[letter]))
                        x += draw_cap(drawing, row, x, nets, micron(params["w"])) + CAP_GAP
                row.right = x
                rows.append(row)
                y = yield row
            continue
        row, x = Row(kind, y), starts(len(rows))
        since_tap, well = TAP_EVERY, None
        for name in names.split():
            base, _, piece = name.partition("#")
            model, nets, params = devices[base]
            if kind == "c":
                x += draw_cap(drawing, row, x, nets, micron(params["w"])) + CAP_GAP
                devices.pop(base)
                continue
            fraction = SPLITS.get(base, 1) if piece else 1
            if piece == "" or int(piece) == fraction - 1:
                devices.pop(base)
            bulk = nets[3]
            if kind == "p":
                if well and well[0] != bulk:
                    x += draw_tap(drawing, row, x, well[0])
                    row.wells.append((well[1], x))
                    x += WELL_GAP
                    well = None
                if well is None:
                    well = (bulk, x)
                x += draw_tap(drawing, row, x, bulk) + SLOT_GAP
            elif since_tap >= TAP_EVERY:
                x += draw_tap(drawing, row, x, "vss") + SLOT_GAP
                since_tap = 0.0
            width = draw_mos(drawing, row, x, model, nets, params, fraction)
            x += width + SLOT_GAP
            since_tap += width
        if kind == "p":
            x += draw_tap(drawing, row, x, well[0])
            row.wells.append((well[1], x))
        for x0, x1 in row.wells:
            drawing.box("nwell", x0 - 0.31, row.y + 1.6 - 0.31, x1 + 0.31, row.top_y - 0.6)
        row.right = x
        rows.append(row)
        y = yield row
    if devices:
        fail(f"placed nowhere: {' '.join(sorted(devices))}")


# --------------------------------------------------------------------------
# Wiring
# --------------------------------------------------------------------------
# Each net takes a Metal3 track in the channel above every row that it
# touches, and a net in several channels gets a Metal4 spine near its pins.
# Spines keep SPINE_GAP from each other and 0.75 um from the risers of MIMs.
def spines_for(rows):
    reach, where, risers = {}, {}, []
    for index, row in enumerate(rows):
        for net, x, _ in row.pins:
            reach.setdefault(net, set()).add(index)
            where.setdefault(net, []).append(x)
            if row.kind == "c":
                risers.append((index, x))
    chosen = {}
    for net in sorted((net for net in reach if len(reach[net]) > 1), key=lambda net: (-len(where[net]), net)):
        low, high = min(reach[net]), max(reach[net])
        xs = sorted(where[net])
        target = xs[len(xs) // 2]
        for step in range(2000):
            x = round(target + (step + 1) // 2 * 0.25 * (1 if step % 2 else -1), 2)
            if x < 0.5:
                continue
            if any(abs(x - other) < SPINE_GAP and low <= reach_high and reach_low <= high
                   for other, reach_low, reach_high in chosen.values()):
                continue
            if any(abs(x - riser) < 0.75 and low <= index <= high for index, riser in risers):
                continue
            break
        chosen[net] = (x, low, high)
    return {net: x for net, (x, _, _) in chosen.items()}


def wire(drawing, row, spines, reached):
    """Tracks in the channel above row, shared where their spans leave room; returns the channel's top."""
    spans = {}
    for net, x, _ in row.pins:
        spans.setdefault(net, [x] + ([spines[net]] if net in spines else [])).append(x)
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda net: min(spans[net])):
        start, end = min(spans[net]) - 0.2, max(spans[net]) + 0.2
        end = max(end, start + 0.8)
        free = next((n for n, last in enumerate(ends) if last + 0.6 < start), None)
        if free is None:
            free = len(ends)
            ends.append(end)
        ends[free] = end
        tracks[net] = (free, start, end)
    base = row.top_y + 0.6
    riser, via_down = ("m4", "via3") if row.kind == "c" else ("m2", "via2")
    for net, x, y in row.pins:
        track = base + tracks[net][0] * PITCH
        if riser == "m2":
            drawing.square("via1", x, y, 0.19)
        drawing.box(riser, x - RISER / 2, y - 0.15, x + RISER / 2, track + 0.15)
        drawing.square(via_down, x, track, 0.19)
    for net, (n, start, end) in tracks.items():
        track = base + n * PITCH
        if net in spines:
            reached.setdefault(net, []).append(track)
            drawing.square("via3", spines[net], track, 0.19)
        drawing.box("m3", start, track - TRACK / 2, end, track + TRACK / 2)
    return base + len(ends) * PITCH + 0.5, {net: (base + n * PITCH, start) for net, (n, start, _) in tracks.items()}


def laid(drawing, devices, starts, wiring=None):
    """Rows as placed; with wiring, each row is wired and the next one starts above its channel."""
    rows, generator = [], place(drawing, dict(devices), starts)
    row = next(generator)
    try:
        while True:
            rows.append(row)
            top = wiring(row) if wiring else row.top_y + 20
            row = generator.send(top + 0.6)
    except StopIteration:
        pass
    return rows


def main():
    devices, ports = flatten(read_netlist(NETLIST), TOP)
    # rows centred on the widest one
    widths = [row.right for row in laid(Drawing(), devices, lambda index: 0.0)]
    widest = max(widths)
    starts = lambda index: 1.0 + round((widest - widths[index]) / 2, 1)
    spines = spines_for(laid(Drawing(), devices, starts))
    drawing, reached, labels = Drawing(), {}, {}

    def wiring(row):
        top, tracks = wire(drawing, row, spines, reached)
        for net, (track, start) in tracks.items():
            if net in ports and net not in labels:
                labels[net] = True
                drawing.label(net.upper(), start + 0.2, track)
        return top

    laid(drawing, devices, starts, wiring)
    for net, tracks in reached.items():
        drawing.box("m4", spines[net] - 0.12, min(tracks) - 0.2, spines[net] + 0.12, max(tracks) + 0.2)
    missing = [port for port in ports if port not in labels]
    if missing:
        fail(f"ports with no pin: {' '.join(missing)}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    box = drawing.top.dbbox()
    print(f"{GDS}: {box.width():.1f} um x {box.height():.1f} um, {len(spines)} spines")


main()
