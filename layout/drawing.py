"""Drawing helpers shared by the layout scripts: kit rule values, the kit's PCells and rows of devices."""

import os
import sys
import tempfile
from collections import defaultdict

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# kit rule values (um)
GRID = 0.005
CONT = 0.16              # Cnt.a
CONT_SPACE = 0.18        # Cnt.b
POLY_ENCLOSURE = 0.07    # Cnt.d
M1_ENDCAP = 0.05         # M1.c1
VIA = 0.19               # V1.a, Vn.a
VIA_ENCLOSURE = 0.05     # V1.c1, Vn.c1 endcap, taken on every side
PAD = 0.40               # Mn.d needs 0.144 um2 for a lone via landing
STRIP = 0.16             # the PCell's source and drain Metal1
TRACK = VIA + 2 * VIA_ENCLOSURE
TRACK_PITCH = 0.50       # Mn.b 0.21 between 0.29 um tracks
BAR = CONT + 2 * M1_ENDCAP
BAR_CLEAR = 0.22         # M1.e from the strip ends, which also keeps Cnt.e (0.14) on the poly contacts
BAR_PITCH = 0.60
TAP = 0.60               # height of a tap rail
TAP_GAP = 0.62           # NW.c1, NW.d1 and room for a dummy's gate contact
ISLAND_GAP = 0.40        # Act.b is 0.21
DEVICE_GAP = 0.60
STUB = 0.30
STUB_PITCH = 0.90
PSD_ENCLOSURE = 0.40     # pSD.i1, as the PCell draws it
WELL_ENCLOSURE = 0.62    # NW.c1, NW.e1
TGO_ENCLOSURE = 0.62
TOP_VIA = 0.42           # TV1.a
TOP_VIA_M5 = 0.10        # TV1.c
TOP_VIA_TM1 = 0.42       # TV1.d
TM1_WIDTH = 1.64         # TM1.a
MIM_PLATE = 0.60         # MIM.c, the PCell's Metal5 around the MIM

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# the PCell's diffusion: 0.34 from its edge to the first gate, a contacted strip of 0.38 between gates
GATE_END, GATE_SPACE = 0.34, 0.38

LINE_END = 0.20          # past the last via of a track or stub

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")


def read_sizes(path):
    """Finger width, length, finger count and model of every device in each subcircuit of a SPICE file."""
    sizes, circuit = {}, None
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            circuit = sizes.setdefault(words[1], {})
        elif words[0][0] in "xX" and circuit is not None:
            values = dict(word.split("=") for word in words if "=" in word)
            if "w" in values and "l" in values:
                count = int(values.get("ng", "1"))
                model = next(word for word in words[1:]
                             if "=" not in word and word.startswith(("sg13", "cap", "rppd")))
                circuit[words[0]] = (number(values["w"]) / count, number(values["l"]), count, model)
    return sizes


def number(text):
    return float(text.rstrip("u"))


def active_width(length, fingers):
    return 2 * GATE_END + fingers * length + (fingers - 1) * GATE_SPACE


def snap(value):
    return round(value / GRID) * GRID


def spread(stubs):
    """Stubs that cross the bus must keep their pitch, whatever sizes the netlist gives."""
    xs = sorted(stubs.values())
    if any(b - a < STUB_PITCH - 1e-6 for a, b in zip(xs, xs[1:])):
        raise RuntimeError(f"Metal4 stubs closer than {STUB_PITCH} um: {sorted(stubs.items(), key=lambda t: t[1])}")


class Kit:
    """Creates the kit's PCells and keeps whatever they print, which is how a broken device shows."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        self.printed = []
        self.quiet(lambda: __import__("sg13g2_pycell_lib"))

    def quiet(self, action):
        sys.stdout.flush()
        sys.stderr.flush()
        saved = os.dup(1), os.dup(2)
        with tempfile.TemporaryFile(mode="w+") as log:
            os.dup2(log.fileno(), 1)
            os.dup2(log.fileno(), 2)
            try:
                result = action()
            finally:
                sys.stdout.flush()
                sys.stderr.flush()
                os.dup2(saved[0], 1)
                os.dup2(saved[1], 2)
                os.close(saved[0])
                os.close(saved[1])
            log.seek(0)
            text = log.read()
        if text.strip():
            self.printed.append(text)
        return result

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            values = {item: f"{value:g}u" if isinstance(value, float) else value for item, value in params.items()}
            self.cache[key] = self.quiet(lambda: self.layout.create_cell(name, "SG13_dev", values))
            if self.cache[key] is None:
                raise RuntimeError(f"the kit has no PCell {name}")
        return self.cache[key]

    def broken(self):
        return [text for text in self.printed if "Traceback" in text or "Error" in text]

    def write(self, path):
        """Writes the layout, or stops with the first error that a PCell printed."""
        broken = self.broken()
        if broken:
            sys.stderr.write("a PCell reported an error:\n" + broken[0])
            sys.exit(1)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def open_kit(script):
    """The kit on a new layout, and the output path from the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {script} OUTPUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    return Kit(layout), sys.argv[1]


class Sheet:
    """One cell that we draw into."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = kit.layout
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high`, with landing pads on the metals between."""
        for metal in range(low, high):
            self.square(f"v{metal}", x, y, VIA)
        for metal in range(low + 1, high):
            self.square(f"m{metal}", x, y, PAD)

    def stub(self, x, y1, y2, metal=4):
        self.box(f"m{metal}", x - STUB / 2, min(y1, y2) - LINE_END, x + STUB / 2, max(y1, y2) + LINE_END)

    def hline(self, metal, x1, x2, y, width):
        self.box(f"m{metal}", x1, y - width / 2, x2, y + width / 2)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*TEXT[metal])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def tap_rail(self, kind, x, y, length):
        self.place(self.kit.cell("ptap1" if kind == "n" else "ntap1", w=length, l=TAP), x, y)

    def capacitor(self, x, y, side):
        """A cap_cmim with its MIM's lower left at (x, y); returns the MIM's box."""
        self.place(self.kit.cell("cmim", w=side, l=side), x, y)
        return db.DBox(x, y, x + side, y + side)

    def top_plate_tap(self, mim, x, y):
        """TopMetal1 from the MIM out to (x, y), down a TopVia1 to a Metal5 island, and on down to Metal4."""
        half = max(TM1_WIDTH / 2, TOP_VIA / 2 + TOP_VIA_TM1)
        if x < mim.left or x > mim.right:
            inner = mim.left + 1.0 if x < mim.left else mim.right - 1.0
            self.box("tm1", inner, y - half, x + (half if x > mim.right else -half), y + half)
        else:
            inner = mim.bottom + 1.0 if y < mim.bottom else mim.top - 1.0
            self.box("tm1", x - half, inner, x + half, y + (half if y > mim.top else -half))
        self.square("tv1", x, y, TOP_VIA)
        self.square("m5", x, y, TOP_VIA + 2 * max(TOP_VIA_M5, 0.2))
        self.square("v4", x, y, VIA)
        self.square("m4", x, y, PAD)


class Mos:
    """A kit MOS placed with its active's lower left corner at (x, y), its fingers read back from the PCell."""

    def __init__(self, sheet, kind, x, y, width, length, strips, gates, dummy):
        assert len(strips) == len(gates) + 1
        pcell = sheet.kit.cell("nmosHV" if kind == "n" else "pmosHV",
                               w=snap(width * len(gates)), l=length, ng=str(len(gates)))
        sheet.place(pcell, x, y)
        layout = sheet.layout
        metal = db.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS["m1"])))
        poly = db.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
        self.strip_x = sorted(x + box.center().x * layout.dbu for box in (p.bbox() for p in metal.each_merged()))
        self.poly_x = sorted((x + p.bbox().left * layout.dbu, x + p.bbox().right * layout.dbu) for p in poly.each_merged())
        if len(self.strip_x) != len(strips) or len(self.poly_x) != len(gates):
            raise RuntimeError(f"{kind}mosHV w={width} l={length} ng={len(gates)} was drawn without its contacts")
        self.y1, self.y2 = y, y + width
        self.width, self.length = width, length
        self.strips, self.gates, self.dummy = strips, gates, dummy
        self.x = x
        self.right = x + active_width(length, len(gates))


class Row:
    """Devices aligned at `edge`, with a tap rail on one side and Metal1 gate bars on the other.

    Every source or drain net has its own Metal2 track depth and every gate net its own bar level,
    so a track or bar can run the full row. With up=-1 the row is mirrored, bars below.
    """

    def __init__(self, sheet, sizes, kind, edge, up, depth, rail_net, tracks, bars):
        self.sizes = sizes
        self.sheet, self.kind, self.edge, self.up, self.depth = sheet, kind, edge, up, depth
        self.rail_net, self.tracks, self.bars = rail_net, tracks, bars
        self.rail = edge - up * (depth + TAP_GAP + TAP / 2)
        self.devices = []
        self.track_x = defaultdict(list)
        self.bar_x = defaultdict(list)
        self.x = None

    def inside(self, depth):
        return self.edge - self.up * depth

    def outside(self, height):
        return self.edge + self.up * height

    def track_y(self, net):
        return self.inside(0.25 + TRACK_PITCH * self.tracks[net])

    def bar_y(self, net):
        return self.outside(BAR_CLEAR + BAR / 2 + BAR_PITCH * self.bars[net])

    def outer(self):
        """The far side of the bars, where the next rail or row may start."""
        return self.outside(BAR_PITCH * max(self.bars.values(), default=0) + 0.6)

    def add(self, x, name, strips, gates, dummy=False, gap=DEVICE_GAP):
        width, length = self.sizes[name][:2]
        if x is None:
            x = self.x + gap
        y = self.edge - width if self.up > 0 else self.edge
        device = Mos(self.sheet, self.kind, x, y, width, length, strips, gates, dummy)
        self.devices.append(device)
        self.x = device.right
        return device

    def group(self, name, islands, dummy_net, gap):
        """A matched group: dummies sized as `name` at both ends and the islands between."""
        self.add(None, name, [dummy_net] * 2, [dummy_net], dummy=True, gap=gap)
        for strips, gates in islands:
            self.add(None, name, strips, gates, gap=ISLAND_GAP)
        self.add(None, name, [dummy_net] * 2, [dummy_net], dummy=True, gap=ISLAND_GAP)

    def finish(self):
        sheet, up = self.sheet, self.up
        for device in self.devices:
            far = device.y1 if up > 0 else device.y2
            near = device.y2 if up > 0 else device.y1
            for x, net in zip(device.strip_x, device.strips):
                if device.dummy or net == self.rail_net:
                    sheet.box("m1", x - STRIP / 2, far, x + STRIP / 2, self.rail)
                elif net in self.tracks:
                    y = self.track_y(net)
                    reach = abs(y - near) + TRACK / 2
                    if reach > device.width:
                        sheet.box("m1", x - STRIP / 2, near, x + STRIP / 2, near - up * reach)
                    sheet.square("m1", x, y, TRACK)
                    sheet.square("v1", x, y, VIA)
                    self.track_x[net].append(x)
                elif net in self.bars:
                    # a strip that rises straight into its gate bar, as an inverter output does
                    sheet.box("m1", x - STRIP / 2, near, x + STRIP / 2, self.bar_y(net))
                    self.bar_x[net].append(x)
                else:
                    raise RuntimeError(f"strip net {net} has no track in this row")
            for (x1, x2), net in zip(device.poly_x, device.gates):
                if device.dummy:
                    self.contacts(x1, x2, far, -up, 0)
                elif net in self.bars:
                    level = self.bars[net]
                    xs = self.contacts(x1, x2, near, up, level)
                    self.bar_x[net] += [xs[0] - CONT / 2, xs[-1] + CONT / 2]
                else:
                    raise RuntimeError(f"gate net {net} has no bar in this row")
            if self.kind == "p":
                sheet.box("psd", device.x - PSD_ENCLOSURE, device.y1 - PSD_ENCLOSURE,
                          device.right + PSD_ENCLOSURE, device.y2 + PSD_ENCLOSURE)
            if device.dummy:
                # the dummy's gate and both strips on one Metal1 block, tied to the rail
                left, right = device.strip_x[0] - STRIP / 2, device.strip_x[-1] + STRIP / 2
                sheet.box("m1", left, far, right, far - up * (BAR_CLEAR + BAR))

    def contacts(self, x1, x2, edge, up, level):
        """Poly extension and contacts at a bar level outside the active edge; returns contact centres."""
        base = BAR_CLEAR + BAR_PITCH * level
        self.sheet.box("poly", x1, edge, x2, edge + up * (base + M1_ENDCAP + CONT + POLY_ENCLOSURE))
        count = max(1, int((x2 - x1 - 2 * POLY_ENCLOSURE + CONT_SPACE) / (CONT + CONT_SPACE)))
        span = count * CONT + (count - 1) * CONT_SPACE
        start = (x1 + x2) / 2 - span / 2 + CONT / 2
        xs = [start + i * (CONT + CONT_SPACE) for i in range(count)]
        y = edge + up * (base + BAR / 2)
        for x in xs:
            self.sheet.square("cont", x, y, CONT)
        self.sheet.box("m1", xs[0] - BAR / 2, y - BAR / 2, xs[-1] + BAR / 2, y + BAR / 2)
        return xs

    def reach_track(self, net, x):
        """Run a track to a stub at x and put the via stack from Metal2 to Metal4 there."""
        self.track_x[net].append(x)
        self.sheet.stack(x, self.track_y(net), 2, 4)
        return self.track_y(net)

    def reach_bar(self, net, x):
        self.bar_x[net] += [x - 0.25, x + 0.25]
        self.sheet.stack(x, self.bar_y(net), 1, 4)
        return self.bar_y(net)

    def draw_wires(self):
        for net, xs in self.track_x.items():
            # a track between stacked vias alone would be under the Mn.d area
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + LINE_END, 0.3)
            self.sheet.hline(2, middle - half, middle + half, self.track_y(net), TRACK)
        for net, xs in self.bar_x.items():
            self.sheet.hline(1, min(xs) - M1_ENDCAP, max(xs) + M1_ENDCAP, self.bar_y(net), BAR)
