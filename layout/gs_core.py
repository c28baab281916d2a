import argparse
import re
import sys
from pathlib import Path

import gdstk

BUDGET_UM2 = 4000.0
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# source/drain strip: licon 0.17 with 0.06 to the gate on either side
SD = 0.29
TRACK = 0.3
RISER = 0.5
RING = 0.34
# poly bar: its centre sits this far outside the diffusion edge
BAR_OFFSET = 0.585
BAR_HALF = 0.185
# head of a high-resistance poly resistor, and its body marker's overlap into the head
HEAD = 2.16
RES_OVERLAP = 0.08


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, x, y, side):
        # centre on the grid first, so a cut keeps its exact size
        x, y = snap(x), snap(y)
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def column(self, layer, x, y0, y1, side, pitch):
        """Squares of one cut layer down a strip, centred in y0..y1."""
        count = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for n in range(count):
            self.square(layer, x, start + n * pitch, side)

    def row(self, layer, y, x0, x1, side, pitch):
        count = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for n in range(count):
            self.square(layer, start + n * pitch, y, side)

    # vias, each with its own landing pads

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def stack(self, x, y, top):
        """From met1 up to met2, met3 or met4."""
        self.via1(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.32)

    def ring(self, x0, y0, x1, y1, tap_implant, label):
        """Tap ring with li and met1 over it; x0..y1 is its outer edge."""
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
        for box in sides:
            self.rect("tap", *box)
            self.rect("met1", *box)
        inset = (RING - 0.17) / 2
        for x, y, w, h in [(x0, y0, x1 - x0, RING), (x0, y1 - RING, x1 - x0, RING),
                           (x0, y0, RING, y1 - y0), (x1 - RING, y0, RING, y1 - y0)]:
            self.rect("li", x + inset, y + inset, x + w - inset, y + h - inset)
        middle = RING / 2
        for y in (y0 + middle, y1 - middle):
            self.row("licon", y, x0 + RING + 0.2, x1 - RING - 0.2, 0.17, 0.51)
            self.row("mcon", y, x0 + RING + 0.2, x1 - RING - 0.2, 0.17, 0.51)
        for x in (x0 + middle, x1 - middle):
            self.column("licon", x, y0 + RING + 0.2, y1 - RING - 0.2, 0.17, 0.51)
            self.column("mcon", x, y0 + RING + 0.2, y1 - RING - 0.2, 0.17, 0.51)
        grow = 0.125
        for box in sides:
            bx0, by0, bx1, by1 = box
            self.rect(tap_implant, bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)
        self.label("met1", label, x0 + RING / 2, (y0 + y1) / 2)


class Fingers:
    """One diffusion island with gates across it: strips and gates alternate from the left."""

    def __init__(self, x0, y0, width, length, gates):
        self.x0, self.y0, self.w, self.l, self.gates = snap(x0), snap(y0), width, length, gates
        self.pitch = SD + length

    @property
    def length_x(self):
        return (self.gates + 1) * SD + self.gates * self.l

    @property
    def x1(self):
        return self.x0 + self.length_x

    @property
    def y1(self):
        return self.y0 + self.w

    def strip(self, n):
        """Centre of source/drain strip n."""
        return self.x0 + n * self.pitch + SD / 2

    def gate(self, n):
        return self.x0 + SD + n * self.pitch + self.l / 2

    def bar_y(self, side, y=None):
        if y is not None:
            return y
        return self.y0 - BAR_OFFSET if side == "below" else self.y1 + BAR_OFFSET

    def draw(self, drawing, implant, below=(), above=(), bar=None):
        """below and above: gates whose poly runs to the bar on that side (bar: its centre)."""
        d = drawing
        d.rect("diff", self.x0, self.y0, self.x1, self.y1)
        grow = 0.125
        d.rect(implant, self.x0 - grow, self.y0 - grow, self.x1 + grow, self.y1 + grow)
        for n in range(self.gates + 1):
            x = self.strip(n)
            d.column("licon", x, self.y0 + 0.06, self.y1 - 0.06, 0.17, 0.34)
            d.rect("li", x - 0.085, self.y0 - 0.03, x + 0.085, self.y1 + 0.03)
            d.column("mcon", x, self.y0 + 0.1, self.y1 - 0.1, 0.17, 0.36)
            d.rect("met1", x - 0.14, self.y0 + 0.02, x + 0.14, self.y1 - 0.02)
        for n in range(self.gates):
            x = self.gate(n)
            bottom = self.bar_y("below", bar) - BAR_HALF if n in below else self.y0 - 0.13
            top = self.bar_y("above", bar) + BAR_HALF if n in above else self.y1 + 0.13
            d.rect("poly", x - self.l / 2, bottom, x + self.l / 2, top)

    def bar(self, drawing, gates, side, reach=(), y=None):
        """Poly bar joining gates on one side, a contact on each, and met1 joining the contacts."""
        d = drawing
        y = self.bar_y(side, y)
        left, right = self.gate(min(gates)) - self.l / 2, self.gate(max(gates)) + self.l / 2
        d.rect("poly", left, y - BAR_HALF, right, y + BAR_HALF)
        xs = [self.gate(n) for n in gates]
        for x in xs:
            d.poly_contact(x, y)
        d.rect("npc", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)
        d.rect("li", min(xs) - 0.165, y - 0.165, max(xs) + 0.165, y + 0.165)
        span = [*xs, *reach]
        d.rect("met1", min(span) - 0.16, y - 0.16, max(span) + 0.16, y + 0.16)
        return y

    def tie(self, drawing, side):
        """A dummy: gate contact on one side, li joining it to both strips."""
        d = drawing
        y = self.y0 - BAR_OFFSET if side == "below" else self.y1 + BAR_OFFSET
        x = self.gate(0)
        d.rect("poly", x - self.l / 2, y - BAR_HALF, x + self.l / 2, y + BAR_HALF)
        d.square("licon", x, y, 0.17)
        d.square("npc", x, y, 0.37)
        d.rect("li", self.strip(0) - 0.085, y - 0.165, self.strip(1) + 0.085, y + 0.165)
        for n in (0, 1):
            edge = self.y0 if side == "below" else self.y1
            d.rect("li", self.strip(n) - 0.085, y, self.strip(n) + 0.085, edge)

    def contact(self, drawing, side):
        """A contact on gate 0's poly at the bar position on one side, widened for a short gate."""
        d = drawing
        x, y = self.gate(0), self.bar_y(side)
        half = max(self.l, 0.33) / 2
        d.rect("poly", x - half, y - BAR_HALF, x + half, y + BAR_HALF)
        d.poly_contact(x, y)
        d.square("npc", x, y, 0.37)
        return x, y

    def lvt(self, drawing):
        drawing.rect("lvtn", self.x0 - 0.18, self.y0 - 0.18 - 0.13, self.x1 + 0.18, self.y1 + 0.18 + 0.13)

    def track(self, drawing, y, strips, x0=None, x1=None):
        """Horizontal met2 over the island with a via on each listed strip."""
        xs = [self.strip(n) for n in strips]
        left = min(xs) - 0.2 if x0 is None else x0
        right = max(xs) + 0.2 if x1 is None else x1
        drawing.rect("met2", left, y - TRACK / 2, right, y + TRACK / 2)
        for x in xs:
            drawing.via1(x, y)

    def to_rail(self, drawing, strips, y):
        """Run the met1 of the listed strips to a ring edge at y."""
        for n in strips:
            x = self.strip(n)
            drawing.rect("met1", x - 0.14, min(y, self.y0 + 0.02), x + 0.14, max(y, self.y1 - 0.02))


BLOCKS = ("gs_input_stage", "gs_output_stage", "gs_compensation")


def read_sizes(folder):
    """{instance: {w, l}} from the three blocks of the core."""
    if not folder.is_dir():
        raise SystemExit(f"gs_core: no folder {folder} for the block netlists")
    sizes = {}
    for name in BLOCKS:
        path = folder / f"{name}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise SystemExit(f"gs_core: cannot read {path} ({error.strerror})") from None
        for line in text.splitlines():
            if line[:1] not in ("X", "x"):
                continue
            values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line))
            if "w" not in values or "l" not in values:
                raise SystemExit(f"gs_core: {path}: {line.split()[0]} has no numeric w and l")
            sizes[line.split()[0].upper()] = {key: float(values[key]) for key in ("w", "l")}
    return sizes


def one_size(sizes, names):
    missing = [name for name in names if name not in sizes]
    if missing:
        raise SystemExit(f"gs_core: no device {', '.join(missing)} in {', '.join(BLOCKS)}")
    found = {(sizes[name]["w"], sizes[name]["l"]) for name in names}
    if len(found) != 1:
        raise SystemExit(f"fingers {' '.join(names)} differ in size: {sorted(found)}")
    return found.pop()


def draw(sizes):
    w_pair, l_pair = one_size(sizes, ["XM1A", "XM1B", "XM2A", "XM2B"])
    w_load, l_load = one_size(sizes, ["XM3A", "XM3B", "XM4A", "XM4B"])
    w_tail, l_tail = one_size(sizes, ["XM5A", "XM5B"])
    # the replicas are drawn as the fingers that they copy
    w_cs, l_cs = one_size(sizes, [f"XM6{c}" for c in "ABCDEFGH"] + [f"XMR6{c}" for c in "ABCD"])
    w_sink, l_sink = one_size(sizes, [f"XM7{c}" for c in "ABCD"] + ["XMR7A", "XMR7B"])
    w_re, l_re = one_size(sizes, ["XMRE"])
    w_nrn, l_nrn = one_size(sizes, ["XMNRN"])
    w_nrp, l_nrp = one_size(sizes, ["XMNRP"])
    w_gs, l_gs = one_size(sizes, ["XMGS"])
    w_gb, l_gb = one_size(sizes, ["XMGB"])
    w_shn, l_shn = one_size(sizes, ["XMSHN"])
    w_shp, l_shp = one_size(sizes, ["XMSHP"])
    w_rz, l_rz = one_size(sizes, ["XRZ"])
    w_cc, l_cc = one_size(sizes, ["XCC"])

    # three met2 tracks cross the pair, the sink and the mirror at 0.6 um pitch
    if min(w_pair, w_sink, w_load, w_cs) < 1.6:
        raise SystemExit("the track plan needs the pair, M3 to M4, M6 and M7 at least 1.6 um wide")

    if max(w_cc, l_cc) > 30:
        print(f"warning: the MIM plate of {w_cc} x {l_cc} um is beyond the 30 um side that the kit allows")

    d = Drawing("gs_core")
    gap = 0.4  # dummy island to its row

    # bottom band: pair row, then the tail and sink row, inside the substrate ring
    pair_main = Fingers(0, 0, w_pair, l_pair, 4).length_x
    pair_dummy = Fingers(0, 0, w_pair, l_pair, 1).length_x
    load_main = Fingers(0, 0, w_load, l_load, 4).length_x
    load_dummy = Fingers(0, 0, w_load, l_load, 1).length_x
    half = max(pair_main / 2 + gap + pair_dummy, load_main / 2 + gap + load_dummy)
    axis = snap(RING + 1.0 + half)

    tall = max(w_pair, w_sink, w_tail)
    bar_room = BAR_OFFSET + BAR_HALF + 0.6
    centre = snap(RING + bar_room + tall / 2)
    y_pair = snap(centre - w_pair / 2)
    band_top = snap(centre + tall / 2 + bar_room + RING)

    pair = Fingers(axis - pair_main / 2, y_pair, w_pair, l_pair, 4)
    pair_left = Fingers(pair.x0 - gap - pair_dummy, y_pair, w_pair, l_pair, 1)
    pair_right = Fingers(pair.x1 + gap, y_pair, w_pair, l_pair, 1)

    # M7 pairs either side of the M5 pair, then the replica diode, all on the pair's centre line
    island_gap = 0.6
    short_n = Fingers(pair_right.x1 + 1.2, centre - w_shn / 2, w_shn, l_shn, 1)
    sink_left = Fingers(short_n.x1 + 1.2, centre - w_sink / 2, w_sink, l_sink, 2)
    tail = Fingers(sink_left.x1 + island_gap, centre - w_tail / 2, w_tail, l_tail, 2)
    sink_right = Fingers(tail.x1 + island_gap, centre - w_sink / 2, w_sink, l_sink, 2)
    diode = Fingers(sink_right.x1 + island_gap, centre - w_sink / 2, w_sink, l_sink, 2)

    # park switches: PARK gates below on the short's gate line, XMGB on the VBN line under the tail
    y_park = snap(short_n.y0 - BAR_OFFSET)
    y_bias = snap(tail.y0 - BAR_OFFSET)
    y_g7 = snap(centre + max(w_sink, w_tail) / 2 + BAR_OFFSET)
    gate_s = Fingers(diode.x1 + 1.2, y_park + BAR_OFFSET, w_gs, l_gs, 1)
    park_n = Fingers(gate_s.x1 + 1.2, y_park + BAR_OFFSET, w_nrn, l_nrn, 1)
    gate_b = Fingers(park_n.x1 + 1.2, y_bias - w_gb / 2, w_gb, l_gb, 1)
    # the switches' strips take vias on the R7, N1 and VBN lines and stay under the G7 bar
    if min(gate_s.y1, park_n.y1) < centre + 0.2 or max(gate_s.y1, park_n.y1) + 0.13 > y_g7 - BAR_HALF - 0.21:
        raise SystemExit("gs_core: the park switches do not fit between the PARK line and the G7 bar")
    bottom_right = snap(gate_b.x1 + 1.0 + RING)

    # top band: mirror row on the pair's axis, then the short's pfet, M6, NR's pfet switch at the
    # end of the N1 line, M6's replica and the replica's enable, inside the n-well ring
    top_y0 = snap(band_top + 0.8 + 0.18)
    y_n1 = snap(top_y0 + RING + 0.65)
    y_load = snap(y_n1 + 0.8 + BAR_OFFSET)
    load = Fingers(axis - load_main / 2, y_load, w_load, l_load, 4)
    load_left = Fingers(load.x0 - gap - load_dummy, y_load, w_load, l_load, 1)
    load_right = Fingers(load.x1 + gap, y_load, w_load, l_load, 1)
    short_p = Fingers(load_right.x1 + 1.2, y_load, w_shp, l_shp, 1)
    cs = Fingers(short_p.x1 + 1.2, y_load, w_cs, l_cs, 8)
    park_p = Fingers(cs.x1 + 1.2, y_load, w_nrp, l_nrp, 1)
    replica = Fingers(park_p.x1 + 1.2, y_load, w_cs, l_cs, 4)
    enable = Fingers(replica.x1 + 1.2, y_load, w_re, l_re, 1)
    top_y1 = snap(y_load + max(w_load, w_cs, w_shp + 1.0, w_nrp + 1.0, w_re + 1.0) + 0.8 + RING)

    # both rings reach the risers of NR and PARKB at the right end of the bottom band
    right = snap(max(bottom_right, enable.x1 + 1.0 + RING))

    # right column: OUT riser against the MIM's bottom plate, Rz under the plate
    column_x = snap(right + 1.0)
    plate_x0 = column_x + RISER
    capm_x0 = plate_x0 + 0.14
    l_drawn = snap(l_rz - 0.16)
    rz_x0 = snap(column_x + RISER + 1.2)
    rz_y0 = snap(0.6)
    rz_top = rz_y0 + 2 * HEAD + l_drawn
    nz_y = snap(rz_top - HEAD / 2)
    capm_y0 = snap(max(nz_y + 0.25 + 1.34 + 0.1, top_y1 - 0.14 - l_cc))

    # devices
    pair.draw(d, "nsdm", below=(0, 3), above=(1, 2))
    for dummy in (pair_left, pair_right):
        dummy.draw(d, "nsdm", below=(0,))
        dummy.tie(d, "below")
    d.rect("lvtn", pair_left.x0 - 0.18, y_pair - 0.18 - 0.13, pair_right.x1 + 0.18, pair.y1 + 0.18 + 0.13)
    for island in (sink_left, sink_right):
        island.draw(d, "nsdm", above=(0, 1), bar=y_g7)
    tail.draw(d, "nsdm", below=(0, 1))
    diode.draw(d, "nsdm", below=(0, 1))
    for device in (gate_s, park_n):
        device.draw(d, "nsdm", below=(0,))
        device.lvt(d)
    gate_b.draw(d, "nsdm", below=(0,))
    gate_b.lvt(d)
    load.draw(d, "psdm", below=(0, 1, 2, 3))
    for dummy in (load_left, load_right):
        dummy.draw(d, "psdm", below=(0,))
        dummy.tie(d, "below")
    d.rect("lvtn", load_left.x0 - 0.18, y_load - 0.18 - 0.13, load_right.x1 + 0.18, load.y1 + 0.18 + 0.13)
    short_p.draw(d, "psdm", above=(0,))
    d.rect("lvtn", short_p.x0 - 0.18, y_load - 0.18 - 0.13, short_p.x1 + 0.18, short_p.y1 + 0.18 + 0.13)
    short_n.draw(d, "nsdm", below=(0,))
    d.rect("lvtn", short_n.x0 - 0.18, short_n.y0 - 0.18 - 0.13, short_n.x1 + 0.18, short_n.y1 + 0.18 + 0.13)
    cs.draw(d, "psdm", below=tuple(range(8)))
    d.rect("lvtn", cs.x0 - 0.18, y_load - 0.18 - 0.13, cs.x1 + 0.18, cs.y1 + 0.18 + 0.13)
    park_p.draw(d, "psdm", above=(0,))
    replica.draw(d, "psdm", below=(0, 1, 2, 3))
    enable.draw(d, "psdm", above=(0,))
    for device in (park_p, replica, enable):
        device.lvt(d)

    # rings and well
    d.ring(0, 0, right, band_top, "psdm", "VSS")
    d.ring(0, top_y0, right, top_y1, "nsdm", "VDD")
    d.rect("nwell", -0.18, top_y0 - 0.18, right + 0.18, top_y1 + 0.18)
    # one implant over each ring's inside, so the devices' implants never leave slivers
    inside = RING + 0.125
    d.rect("nsdm", inside, inside, right - inside, band_top - inside)
    d.rect("psdm", inside, top_y0 + inside, right - inside, top_y1 - inside)

    # gates of the pair: INN on the outer fingers below, INP on the inner ones above
    y_inn = pair.bar(d, [0, 3], "below")
    y_inp = pair.bar(d, [1, 2], "above")
    d.label("met1", "INN", axis, y_inn)
    d.label("met1", "INP", axis, y_inp)

    # sink gates: G7 bar above, over the tail and the diode to both park switches
    for island in (sink_left, sink_right):
        island.bar(d, [0, 1], "above", reach=[sink_left.gate(0), gate_b.strip(1)], y=y_g7)
    d.rect("poly", sink_left.gate(0), y_g7 - BAR_HALF, sink_right.gate(1), y_g7 + BAR_HALF)
    gate_s.to_rail(d, [0], y_g7)
    gate_b.to_rail(d, [1], y_g7)

    # VBN: tail bar below, then met2 along it to XMGB
    tail.bar(d, [0, 1], "below")
    d.label("met1", "VBN", tail.gate(0), y_bias)
    d.via1(tail.gate(1), y_bias)
    d.rect("met2", tail.gate(1), y_bias - TRACK / 2, gate_b.strip(0), y_bias + TRACK / 2)
    d.via1(gate_b.strip(0), y_bias)

    # replica diode: gates joined below to the middle drain, sources down to VSS
    y_r7 = diode.bar(d, [0, 1], "below")
    diode.to_rail(d, [1], y_r7)
    diode.to_rail(d, [0, 2], RING / 2)

    # drains and sources of the bottom band: N1 below the centre line, TAIL on it, N1M and OUT above
    y_tail, y_low, y_high = centre, snap(centre - 0.6), snap(centre + 0.6)
    # TAIL and N1 leave to the right, so both start at the far left drain to keep the quad's wiring even
    pair.track(d, y_tail, [1, 3], x0=pair.strip(0) - 0.2, x1=tail.strip(1) + 0.2)
    tail.track(d, y_tail, [1])
    pair.track(d, y_low, [2], x0=pair.strip(0) - 0.2, x1=rz_x0 - 0.24)
    pair.track(d, y_high, [0, 4], x1=short_n.strip(1) + 0.2)
    d.via1(short_n.strip(1), y_high)
    d.via1(short_n.strip(0), y_low)
    sink_left.track(d, y_high, [1], x1=column_x + RISER)
    sink_right.track(d, y_high, [1])
    for island in (sink_left, tail, sink_right):
        island.to_rail(d, [0, 2], RING / 2)
    for dummy, outer in ((pair_left, 0), (pair_right, 1)):
        dummy.to_rail(d, [outer], RING / 2)

    # R7 on the centre line from the diode to XMGS, NR's nfet switch on the N1 track
    x_r7 = enable.strip(1)
    diode.track(d, centre, [1], x0=min(diode.strip(1), x_r7) - 0.2, x1=max(gate_s.strip(1), x_r7) + 0.2)
    d.via1(gate_s.strip(1), centre)
    d.via1(park_n.strip(0), y_low)

    # mirror: gates joined below, N1M and N1 tracks over it, sources up to VDD
    side = 2 * (SD + l_pair)
    y_mirror = load.bar(d, [0, 1, 2, 3], "below", reach=[axis - side, axis + side])
    load.track(d, y_load + 0.6, [0, 4], x0=min(load.strip(0), axis - side) - 0.2,
               x1=short_p.strip(0) + 0.2)
    d.via1(short_p.strip(0), y_load + 0.6)
    load.track(d, y_load + 1.2, [2])
    load.to_rail(d, [1, 3], top_y1 - RING / 2)
    for dummy in (load_left, load_right):
        dummy.to_rail(d, [0, 1], top_y1 - RING / 2)

    # risers between the bands: N1M at the pair's outer drains, N1 on the axis
    for x in (axis - side, axis + side):
        d.rect("met3", x - RISER / 2, y_high - 0.2, x + RISER / 2, y_load + 0.6 + 0.2)
        d.via2(x, y_high)
        d.stack(x, y_mirror, 3)
        d.via2(x, y_load + 0.6)
    d.rect("met3", axis - RISER / 2, y_low - 0.2, axis + RISER / 2, y_load + 1.2 + 0.2)
    d.via2(axis, y_low)
    d.via2(axis, y_n1)
    d.via2(axis, y_load + 1.2)

    # N1 line under the second stage: M6 gates, the short's pfet and NR's pfet switch at its end;
    # N1M reaches it over the mirror
    y_cs = cs.bar(d, list(range(8)), "below")
    d.rect("met2", axis - 0.2, y_n1 - TRACK / 2, park_p.strip(0) + 0.2, y_n1 + TRACK / 2)
    for n in range(8):
        x = cs.gate(n)
        d.rect("met1", x - 0.16, y_n1 - 0.16, x + 0.16, y_cs)
        d.via1(x, y_n1)
    for device, strip in ((short_p, 1), (park_p, 0)):
        device.to_rail(d, [strip], y_n1)
        d.via1(device.strip(strip), y_n1)

    # NR: replica gates joined below, out to the pfet switch and over to the nfet's riser
    x_nr = park_n.strip(1)
    replica.bar(d, [0, 1, 2, 3], "below", reach=[park_p.strip(1), x_nr], y=y_cs)
    park_p.to_rail(d, [1], y_cs)
    d.stack(x_nr, y_cs, 3)
    d.stack(x_nr, centre, 3)
    d.rect("met3", x_nr - RISER / 2, centre - 0.25, x_nr + RISER / 2, y_cs + 0.25)

    # R6 from the replica's drains to the enable, R7 down to the centre line
    y_r6, y_enable = snap(y_load + 1.2), snap(y_load + 2.4)
    replica.track(d, y_r6, [1, 3], x1=enable.strip(0) + 0.2)
    d.via1(enable.strip(0), y_r6)
    d.stack(x_r7, y_enable, 3)
    d.via2(x_r7, centre)
    d.rect("met3", x_r7 - RISER / 2, centre - 0.25, x_r7 + RISER / 2, y_enable + 0.25)
    replica.to_rail(d, [0, 2, 4], top_y1 - RING / 2)

    # gates of the short: PARKB above its pfet, PARK below its nfet
    for device, side, name in ((short_p, "above", "PARKB"), (short_n, "below", "PARK")):
        d.label("met1", name, *device.contact(d, side))

    # PARK: the short's gate contact and both switches' along one met2 line
    for device in (gate_s, park_n):
        device.contact(d, "below")
        d.via1(device.gate(0), y_park)
    d.via1(short_n.gate(0), y_park)
    d.rect("met2", short_n.gate(0), y_park - TRACK / 2, park_n.gate(0), y_park + TRACK / 2)

    # PARKB: one met2 line from the short's pfet over M6 to the switches' pfets, then down to XMGB
    y_parkb = short_p.bar_y("above")
    x_parkb = gate_b.gate(0)
    for device in (park_p, enable):
        device.contact(d, "above")
    for device in (short_p, park_p, enable):
        x, y = device.gate(0), device.bar_y("above")
        d.via1(x, y)
        d.rect("met2", x - TRACK / 2, min(y, y_parkb) - TRACK / 2, x + TRACK / 2, max(y, y_parkb) + TRACK / 2)
    d.rect("met2", short_p.gate(0), y_parkb - TRACK / 2, x_parkb, y_parkb + TRACK / 2)
    _, y_gate_b = gate_b.contact(d, "below")
    d.stack(x_parkb, y_gate_b, 3)
    d.via2(x_parkb, y_parkb)
    d.rect("met3", x_parkb - RISER / 2, y_gate_b - 0.25, x_parkb + RISER / 2, y_parkb + 0.25)

    # M6 drains to the plate, sources up to VDD
    y_out = snap(y_load + 0.6)
    cs.track(d, y_out, [1, 3, 5, 7], x1=column_x + RISER)
    cs.to_rail(d, [0, 2, 4, 6, 8], top_y1 - RING / 2)

    # Miller capacitor: met3 bottom plate on OUT, joined to the riser; capm reached from met4
    d.rect("met3", column_x, capm_y0 - 0.14, capm_x0 + w_cc + 0.14, capm_y0 + l_cc + 0.14)
    d.rect("capm", capm_x0, capm_y0, capm_x0 + w_cc, capm_y0 + l_cc)
    # the top plate is reached by one row of via3 along its lower edge: Magic does not see capm
    # shield met4 from met3, so a met4 sheet over the plate would add about 50 fF of false OUT to NZ
    d.rect("met4", capm_x0 + 0.25, capm_y0 + 0.25, capm_x0 + w_cc - 0.25, capm_y0 + 0.75)
    d.row("via3", capm_y0 + 0.5, capm_x0 + 0.4, capm_x0 + w_cc - 0.4, 0.2, 0.6)
    riser_top = max(y_out, capm_y0) + 0.2
    d.rect("met3", column_x, y_high - 0.2, column_x + RISER, riser_top)
    d.via2(column_x + RISER / 2, y_high)
    d.via2(column_x + RISER / 2, y_out)
    d.label("met3", "OUT", column_x + RISER / 2, y_high)

    # Rz: one strip up the column, N1 at the bottom head, NZ at the top head to the top plate
    x0, x1 = rz_x0, rz_x0 + w_rz
    body0, body1 = rz_y0 + HEAD, rz_y0 + HEAD + l_drawn
    d.rect("poly", x0, rz_y0, x1, rz_top)
    d.rect("polyres", x0, body0 - RES_OVERLAP, x1, body1 + RES_OVERLAP)
    d.rect("psdm", x0 - 0.2, rz_y0 - 0.2, x1 + 0.2, rz_top + 0.2)
    d.rect("npc", x0 - 0.1, rz_y0 - 0.1, x1 + 0.1, rz_top + 0.1)
    grow = max(0.2, (1.27 - w_rz) / 2)
    d.rect("rpm", x0 - grow, rz_y0 - 0.2, x1 + grow, rz_top + 0.2)
    slots = max(1, int((w_rz - 0.16 + 0.52) / 0.71 + 1e-6))
    first = (x0 + x1) / 2 - (slots - 1) * 0.71 / 2
    for head0 in (rz_y0, body1):
        for n in range(slots):
            sx = snap(first + n * 0.71)
            d.rect("licon", sx - 0.095, head0 + 0.08, sx + 0.095, head0 + HEAD - 0.08)
        d.rect("li", x0, head0, x1, head0 + HEAD)
        mcons = max(1, int((w_rz - 0.17 - 0.06) / 0.36 + 1e-6) + 1)
        start = (x0 + x1) / 2 - (mcons - 1) * 0.36 / 2
        for n in range(mcons):
            d.column("mcon", snap(start + n * 0.36), head0 + 0.1, head0 + HEAD - 0.1, 0.17, 0.36)
        d.rect("met1", x0, head0 + 0.03, x1, head0 + HEAD - 0.03)
    x_rz = snap((x0 + x1) / 2)
    y_n1_head = snap(rz_y0 + HEAD / 2)
    # N1 drops beside the strip, clear of the NZ stack whatever Rz's length
    x_drop = rz_x0 - 0.4
    d.via1(x_rz, y_n1_head)
    d.rect("met2", x_drop - 0.16, min(y_n1_head, y_low) - 0.15, x_drop + 0.16, max(y_n1_head, y_low) + 0.15)
    d.rect("met2", x_drop - 0.16, y_n1_head - 0.15, x_rz, y_n1_head + 0.15)
    d.stack(x_rz, nz_y, 4)
    d.rect("met4", x_rz - 0.2, nz_y - 0.2, x_rz + 0.2, capm_y0 + 0.4)

    return d


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", type=Path, help="folder of the block netlists")
    parser.add_argument("--out", default="build/gds/gs_core.gds", type=Path)
    parser.add_argument("--budget", default=BUDGET_UM2, type=float, help="area budget in um2")
    args = parser.parse_args(arguments)

    drawing = draw(read_sizes(args.cells))
    library = gdstk.Library("gs_core", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)

    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    verdict = "within" if area <= args.budget else "OVER"
    print(f"gs_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {area:.0f} um2, "
          f"{verdict} the {args.budget:.0f} um2 budget ({100 * area / args.budget:.0f}%)")
    print(f"wrote {args.out}")

    # the drawing is kept for inspection, but the build fails
    if area > args.budget:
        print(f"gs_core: {area:.0f} um2 is over the {args.budget:.0f} um2 budget", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
