import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

BUILD = Path("build")
GDS_DIR = BUILD / "gds"
UNIT_DIR = BUILD / "units"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# kit layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# implants and wells drawn across a row, so that no gap under their spacing rules opens between units
ROW_COVERS = [NSDM, PSDM, LVTN, HVTP, NWELL, RPM]

# rails and trunks
RAIL_WIDTH = 0.4
RAIL_PITCH = 0.7
RAIL_CLEAR = 0.7  # from a row's outline to its first rail
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.1
LINK_WIDTH = 0.4
PAD = 0.32  # met1 under a via1, 0.085 past the cut on every side

# guard rings
RING_TAP = 0.5
RING_CLEAR = 1.0  # from rails and rows to the ring's tap
RING_WELL = 0.6  # n-well past an n-tap ring

# capacitors
CAP_MET3 = 0.5  # bottom plate past the capm edge
CAP_MET4 = 0.2  # top plate inside the capm edge
CAP_CUT_PITCH = 1.0
CAP_TAB = 2.0
CAP_CLEAR = 1.6  # Magic wants 1.34 um from a capm edge to unrelated met3

# placement
MOS_GAP = 0.45
RES_GAP = 0.6
GROUP_GAP = 3.0  # between guard rings


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def microns(a_box):
    return a_box.left / 1000, a_box.bottom / 1000, a_box.right / 1000, a_box.top / 1000


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.shapes(LABEL[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(MET2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def place(self, unit, x, y):
        self.cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(um(x), um(y))))


# units from the kit's Magic generator

# single fingers with no ring of their own, since every group has a guard ring
MOS_OPTIONS = "nf 1 guard 0 topc 1 botc 0 full_metal 1"
RES_OPTIONS = "guard 0"


class Unit:
    """A device from the kit's generator, moved to (0, 0), with its met1 pins: s, d and g, or b and t."""

    def __init__(self, layout, name, path, kind):
        source = db.Layout()
        source.read(str(path))
        top = source.cell(name)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)
        self.cell.flatten(True)
        outline = self.cell.bbox()
        self.cell.transform(db.Trans(-outline.left, -outline.bottom))
        self.width, self.height = outline.width() / 1000, outline.height() / 1000
        self.kind = kind
        metal = db.Region(self.cell.shapes(layout.layer(*MET1))).merged()
        diffusion = db.Region(self.cell.shapes(layout.layer(*DIFF)))
        pieces = [microns(polygon.bbox()) for polygon in metal.each()]
        if kind == "mos":
            over = [microns(polygon.bbox()) for polygon in metal.interacting(diffusion).each()]
            self.pins = dict(zip(("s", "d"), sorted(over)))
            self.pins["g"] = next(piece for piece in pieces if piece not in over)
        else:
            self.pins = dict(zip(("b", "t"), sorted(pieces, key=lambda piece: piece[1])))
        self.layers = {layer for layer in ROW_COVERS if not self.cell.shapes(layout.layer(*layer)).is_empty()}

    def upward(self, pin):
        return pin in ("g", "t")


class Tap:
    """A tap strip as tall as a row, drawn here, with its met1 as the pin s that joins the rail below.

    well is "n" for an n-tap in its own n-well, or "p" for a substrate tap.
    """

    def __init__(self, layout, name, height, well="n"):
        canvas = Canvas(layout, name)
        bottom, top = 0.31, height - 0.5
        implant = NSDM if well == "n" else PSDM
        if well == "n":
            canvas.rect(NWELL, 0.0, 0.0, 0.86, height)
        canvas.rect(implant, 0.05, bottom - 0.13, 0.81, top + 0.13)
        canvas.rect(TAP, 0.18, bottom, 0.68, top)
        canvas.rect(LI, 0.26, bottom + 0.08, 0.6, top - 0.08)
        canvas.rect(MET1, 0.26, bottom + 0.08, 0.6, top - 0.08)
        for k in range(int((top - bottom - 1.0) / 0.5)):
            y = bottom + 0.75 + 0.5 * k
            canvas.rect(LICON, 0.345, y - 0.085, 0.515, y + 0.085)
            canvas.rect(MCON, 0.345, y - 0.085, 0.515, y + 0.085)
        self.cell = canvas.cell
        self.width, self.height = 0.86, height
        self.kind = "tap"
        self.pins = {"s": (0.26, bottom + 0.08, 0.6, top - 0.08)}
        self.layers = {NSDM, NWELL} if well == "n" else {PSDM}

    def upward(self, pin):
        return False


class Space:
    """Empty room in a row, which lines a unit up with one in another row. The row's covers run across it."""

    def __init__(self, width):
        self.width, self.height = width, 0.0
        self.kind = "space"
        self.pins = {}
        self.layers = set(ROW_COVERS)

    def upward(self, pin):
        return False


def generate(units):
    UNIT_DIR.mkdir(parents=True, exist_ok=True)
    for old in UNIT_DIR.glob("*.gds"):
        old.unlink()
    script = ["proc unit {name device parameters} {",
              "    load $name -silent",
              "    box 0 0 0 0",
              "    eval magic::gencell sky130::$device ${name}_device $parameters",
              "    select top cell",
              "    gds write $name.gds",
              "}"]
    for name, (device, parameters) in units.items():
        script.append(f"unit {name} {device} {{{parameters}}}")
    script.append("quit -noprompt")
    (UNIT_DIR / "units.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "units.tcl"],
                         cwd=UNIT_DIR, capture_output=True, text=True)
    (UNIT_DIR / "units.log").write_text(run.stdout + run.stderr)
    missing = [name for name in units if not (UNIT_DIR / f"{name}.gds").exists()]
    if run.returncode or missing:
        sys.exit(f"magic failed to write the units {missing}; see {UNIT_DIR / 'units.log'}")


def mos(device, width, length):
    return device, f"w {width} l {length} {MOS_OPTIONS}"


def resistor(width, length):
    # the generator knows res_high_po only by the names that carry the width, and Magic extracts those names
    device = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
    return device, f"w {width} l {length} {RES_OPTIONS}"


# rows, rails and rings

class Row:
    """Units side by side, bottoms aligned. Each entry is (unit, {pin: net}), or (unit, None) for a dummy.

    In a chain, the resistors that are no dummies are joined in series by met1 straps, alternately at the
    bottom and the top, so that only the two free ends need nets.
    """

    def __init__(self, entries, gap, chain=False):
        self.entries, self.gap, self.chain = entries, gap, chain
        self.width = sum(unit.width for unit, _ in entries) + gap * (len(entries) - 1)
        self.height = max(unit.height for unit, _ in entries)


def tracked(track):
    return track if isinstance(track, tuple) else (track,)


class Group:
    """Rows stacked downwards in one guard ring, each with met2 rails above (gates, resistor tops) and below.

    rails lists each row's nets above and below. A rail runs through the ring to its net's trunk, where the
    net has one, on the side that draw is given. A tuple of nets shares one track, which suits links whose
    pins stand apart along the row. ring is "p" (substrate taps on VSS) or "n" (an n-well on VDD).
    """

    def __init__(self, name, rows, rails, dummy, ring):
        self.name, self.rows, self.rails, self.dummy, self.ring = name, rows, rails, dummy, ring
        self.tie = "VSS" if ring == "p" else "VDD"

    def size(self):
        inner = max(row.width for row in self.rows)
        height = 0
        for row, (above, below) in zip(self.rows, self.rails):
            height += row.height + 3 * RAIL_CLEAR + RAIL_PITCH * (len(above) + len(below))
        margin = RING_CLEAR + RING_TAP
        return inner + 2 * margin, height + 2 * margin

    def draw(self, canvas, x0, y0, trunks, taps, side="right", links=None):
        links = {} if links is None else links
        width, height = self.size()
        margin = RING_CLEAR + RING_TAP
        ring = (x0, y0, x0 + width, y0 + height)
        rails = []
        y = y0 + height - margin
        for row, (above, below) in zip(self.rows, self.rails):
            top_rails = {net: y - RAIL_CLEAR / 2 - RAIL_PITCH * (len(above) - 1 - k)
                         for k, track in enumerate(above) for net in tracked(track)}
            y -= RAIL_PITCH * len(above) + RAIL_CLEAR
            y -= row.height
            row_bottom = y
            y -= RAIL_CLEAR
            bottom_rails = {net: y - RAIL_PITCH * k - RAIL_CLEAR / 2 for k, track in enumerate(below) for net in tracked(track)}
            y -= RAIL_PITCH * len(below) + RAIL_CLEAR
            x = x0 + margin + (width - 2 * margin - row.width) / 2
            reached = {net: [] for net in [*top_rails, *bottom_rails]}
            chained = []

            # units and their jumpers
            for unit, nets in row.entries:
                if unit.kind == "space":
                    x += unit.width + row.gap
                    continue
                canvas.place(unit, x, row_bottom)
                pins = {pin: (x + a, row_bottom + b, x + c, row_bottom + d) for pin, (a, b, c, d) in unit.pins.items()}
                if nets is None:
                    self.tie_dummy(canvas, unit, pins)
                    nets = {"s": self.dummy} if unit.kind == "mos" else {"t": self.dummy}
                else:
                    chained.append(pins)
                for pin, net in nets.items():
                    a, b, c, d = pins[pin]
                    centre = (a + c) / 2
                    if unit.upward(pin):
                        rail_y = top_rails[net]
                        canvas.rect(MET1, centre - 0.115, d - 0.1, centre + 0.115, rail_y)
                    else:
                        rail_y = bottom_rails[net]
                        canvas.rect(MET1, centre - 0.115, b + 0.1, centre + 0.115, rail_y)
                    canvas.via1(centre, rail_y)
                    reached[net].append(centre)
                x += unit.width + row.gap
            if row.chain:
                self.strap(canvas, chained)
            self.cover(canvas, row, x0 + margin + (width - 2 * margin - row.width) / 2, row_bottom)
            for net, rail_y in [*top_rails.items(), *bottom_rails.items()]:
                rails.append((net, rail_y, reached[net]))

        # rails out to the trunks
        for net, rail_y, xs in rails:
            if net in links:
                links[net].append((rail_y, xs))
                continue
            if side == "left" and net in trunks:
                self.cross(canvas, net, rail_y, xs, ring, trunks[net])
                taps[net].append(rail_y)
                if net == self.tie:
                    canvas.via1(ring[0] + RING_TAP / 2, rail_y)
                continue
            left = min(xs, default=x0 + margin) - PAD / 2
            right = trunks[net] + 0.2 if net in trunks else max(xs) + PAD / 2
            canvas.rect(MET2, left, rail_y - RAIL_WIDTH / 2, right, rail_y + RAIL_WIDTH / 2)
            if net in trunks:
                canvas.via2(trunks[net], rail_y)
                taps[net].append(rail_y)
            if net == self.tie:
                canvas.via1(ring[2] - RING_TAP / 2, rail_y)
        self.draw_ring(canvas, *ring)

    def cross(self, canvas, net, rail_y, xs, ring, trunk):
        # The rail rises to met4 outside the ring, because met2 between the trunks carries the other column's rails.
        stack = ring[0] - 1.0
        canvas.rect(MET2, stack - 0.2, rail_y - RAIL_WIDTH / 2, max(xs, default=ring[0]) + PAD / 2, rail_y + RAIL_WIDTH / 2)
        canvas.via2(stack, rail_y)
        canvas.via3(stack, rail_y)
        canvas.rect(MET3, stack - 0.35, rail_y - 0.2, stack + 0.35, rail_y + 0.2)  # met3's minimum area
        canvas.rect(MET4, trunk - 0.2, rail_y - RAIL_WIDTH / 2, stack + 0.2, rail_y + RAIL_WIDTH / 2)
        canvas.via3(trunk, rail_y)

    def strap(self, canvas, chained):
        for k, (first, second) in enumerate(zip(chained, chained[1:])):
            end = "b" if k % 2 == 0 else "t"
            a, b, _, d = first[end]
            canvas.rect(MET1, a, b, second[end][2], d)

    def tie_dummy(self, canvas, unit, pins):
        # every pin onto the source or top end, which then joins the dummy's rail
        if unit.kind == "mos":
            s, d, g = pins["s"], pins["d"], pins["g"]
            canvas.rect(MET1, s[0], s[3] - 0.1, min(max(s[2], g[0] + 0.1), d[0] - 0.14), g[3])
            canvas.rect(MET1, s[0], s[1] - 0.4, d[2], s[1] + 0.1)
        else:
            b, t = pins["b"], pins["t"]
            centre = (b[0] + b[2]) / 2
            canvas.rect(MET1, centre - 0.115, b[1], centre + 0.115, t[3])

    def cover(self, canvas, row, x, y):
        shared = set.intersection(*(unit.layers for unit, _ in row.entries))
        layout = canvas.layout
        for layer in shared:
            extent = db.Box()
            at = x
            for unit, _ in row.entries:
                if unit.kind != "space":
                    found = unit.cell.bbox_per_layer(layout.layer(*layer))
                    extent += found.moved(um(at), um(y))
                at += unit.width + row.gap
            canvas.shapes(layer).insert(extent)

    def draw_ring(self, canvas, x1, y1, x2, y2):
        t = RING_TAP
        sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
        implant = PSDM if self.ring == "p" else NSDM
        for a, b, c, d in sides:
            canvas.rect(TAP, a, b, c, d)
            canvas.rect(LI, a + 0.08, b + 0.08, c - 0.08, d - 0.08)
            canvas.rect(MET1, a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        canvas.rect(implant, x1 - 0.13, y1 - 0.13, x2 + 0.13, y1 + t + 0.13)
        canvas.rect(implant, x1 - 0.13, y2 - t - 0.13, x2 + 0.13, y2 + 0.13)
        canvas.rect(implant, x1 - 0.13, y1 - 0.13, x1 + t + 0.13, y2 + 0.13)
        canvas.rect(implant, x2 - t - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
        if self.ring == "n":
            canvas.rect(NWELL, x1 - RING_WELL, y1 - RING_WELL, x2 + RING_WELL, y2 + RING_WELL)
        for a, b, c, d in sides:
            horizontal = c - a > d - b
            length = (c - a) if horizontal else (d - b)
            count = int((length - 1.0) / 0.5)
            for k in range(count):
                along = 0.5 + 0.25 + 0.5 * k
                cx, cy = (a + along, (b + d) / 2) if horizontal else ((a + c) / 2, b + along)
                canvas.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                canvas.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


# capacitors

class Mim:
    def __init__(self, canvas, x, y, width, length):
        self.canvas, self.x, self.y, self.width, self.length = canvas, x, y, width, length
        canvas.rect(CAPM, x, y, x + width, y + length)
        canvas.rect(MET3, x - CAP_MET3, y - CAP_MET3, x + width + CAP_MET3, y + length + CAP_MET3)
        canvas.rect(MET4, x + CAP_MET4, y + CAP_MET4, x + width - CAP_MET4, y + length - CAP_MET4)

        # via3 grid between capm and the top plate
        margin = 0.5
        count_x = int((width - 2 * margin - 0.2) / CAP_CUT_PITCH) + 1
        count_y = int((length - 2 * margin - 0.2) / CAP_CUT_PITCH) + 1
        start_x = x + (width - (count_x - 1) * CAP_CUT_PITCH) / 2
        start_y = y + (length - (count_y - 1) * CAP_CUT_PITCH) / 2
        for i in range(count_x):
            for j in range(count_y):
                cx, cy = start_x + i * CAP_CUT_PITCH, start_y + j * CAP_CUT_PITCH
                canvas.rect(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

    @property
    def centre(self):
        return self.x + self.width / 2, self.y + self.length / 2

    def tab(self, side, reach, inset):
        x, y, w, l = self.x, self.y, self.width, self.length
        if side == "up":
            return x + w / 2 - 0.6, y + l - inset, x + w / 2 + 0.6, y + l + reach
        if side == "down":
            return x + w / 2 - 0.6, y - reach, x + w / 2 + 0.6, y + inset
        if side == "right":
            return x + w - inset, y + l / 2 - 0.6, x + w + reach, y + l / 2 + 0.6
        return x - reach, y + l / 2 - 0.6, x + inset, y + l / 2 + 0.6

    def bottom(self, side):
        a, b, c, d = self.tab(side, CAP_MET3 + CAP_TAB, 0.0)
        self.canvas.rect(MET3, a, b, c, d)
        return self.land(a, b, c, d, side, via3=False)

    def top(self, side):
        # the met3 landing must clear the bottom plate, so the met4 tab reaches past it
        a, b, c, d = self.tab(side, CAP_MET4 + CAP_MET3 + CAP_CLEAR + 1.2, CAP_MET4 + 0.3)
        self.canvas.rect(MET4, a, b, c, d)
        return self.land(a, b, c, d, side, via3=True)

    def land(self, a, b, c, d, side, via3):
        x, y = {"up": ((a + c) / 2, d - 0.6), "down": ((a + c) / 2, b + 0.6),
                "right": (c - 0.6, (b + d) / 2), "left": (a + 0.6, (b + d) / 2)}[side]
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                if via3:
                    self.canvas.via3(x + dx, y + dy)
                self.canvas.via2(x + dx, y + dy)
        self.canvas.rect(MET2, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.canvas.rect(MET3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        return x, y


def wire(canvas, layer, points, width):
    path = db.Path([db.Point(um(a), um(b)) for a, b in points], um(width), um(width / 2), um(width / 2))
    canvas.shapes(layer).insert(path.polygon())


# cell floorplan

COLUMN_START = 8.0  # keeps a lane free under the column for the lower coupler's wire
COUPLER_GAP = 3.0


class Floorplan:
    """Guard-ringed groups in a column from the bottom up, met3 trunks on their right, then the couplers.

    A net in links joins its rails in the column by a met3 strap of its own, where its pins stand, and so
    stays off the trunks.
    """

    def __init__(self, layout, name, groups, trunk_nets, links=()):
        self.canvas = Canvas(layout, name)
        self.groups = groups
        self.column = max(group.size()[0] for group in groups)
        start = self.column + GROUP_GAP
        self.trunks = {net: start + k * TRUNK_PITCH for k, net in enumerate(trunk_nets) if net}
        self.taps = {net: [] for net in self.trunks}
        rails = {net: [] for net in links}
        y = COLUMN_START
        for group in groups:
            width, height = group.size()
            group.draw(self.canvas, (self.column - width) / 2, y, self.trunks, self.taps, links=rails)
            y += height + GROUP_GAP
        self.column_top = y - GROUP_GAP
        for found in rails.values():
            self.link(found)

    def link(self, rails):
        # the strap at the median pin, which gives the least rail
        pins = sorted(x for _, xs in rails for x in xs)
        middle = len(pins) // 2
        x = pins[middle] if len(pins) % 2 else (pins[middle - 1] + pins[middle]) / 2
        canvas = self.canvas
        for rail_y, xs in rails:
            left, right = min(min(xs) - PAD / 2, x - 0.2), max(max(xs) + PAD / 2, x + 0.2)
            canvas.rect(MET2, left, rail_y - RAIL_WIDTH / 2, right, rail_y + RAIL_WIDTH / 2)
            canvas.via2(x, rail_y)
        ys = [rail_y for rail_y, _ in rails]
        canvas.rect(MET3, x - LINK_WIDTH / 2, min(ys) - 0.2, x + LINK_WIDTH / 2, max(ys) + 0.2)

    def couplers(self, size, lower, upper):
        """lower and upper are (top plate's port, bottom plate's trunk). The upper one's trunk must be
        the last, because its bottom plate joins it on met3."""
        canvas = self.canvas
        last = max(self.trunks.values())
        x = last + TRUNK_WIDTH / 2 + CAP_CLEAR + CAP_MET3 + 1.0
        first = Mim(canvas, x, 0.0, size, size)
        second = Mim(canvas, x, size + 2 * CAP_MET3 + COUPLER_GAP, size, size)

        # lower plate under the last trunk on met2
        lane = 2.0
        a, b, c, d = first.tab("left", CAP_MET3 + CAP_TAB, 0.0)
        canvas.rect(MET3, a, lane - 0.6, c, d)
        canvas.rect(MET3, a, lane - 0.6, a + 1.2, lane + 0.6)
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                canvas.via2(a + 0.6 + dx, lane + dy)
        canvas.rect(MET2, a + 0.1, lane - 0.5, a + 1.1, lane + 0.5)
        wire(canvas, MET2, [(a + 0.6, lane), (self.trunks[lower[1]], lane)], 0.5)
        canvas.via2(self.trunks[lower[1]], lane)
        self.taps[lower[1]].append(lane)

        # upper plate straight onto its trunk
        mid = second.centre[1]
        canvas.rect(MET3, self.trunks[upper[1]] - TRUNK_WIDTH / 2, mid - 0.6, second.x, mid + 0.6)
        self.taps[upper[1]].append(mid)

        canvas.label(MET4, lower[0], *first.centre)
        canvas.label(MET4, upper[0], *second.centre)
        self.right_top = second.y + size + CAP_MET3

    def capacitor(self, size, top, bottom):
        """A MIM right of the trunks, its bottom plate straight onto the last trunk on met3 and its top plate
        over the trunks on met4."""
        canvas = self.canvas
        last = max(self.trunks.values())
        assert self.trunks[bottom] == last
        x = last + TRUNK_WIDTH / 2 + CAP_CLEAR + CAP_MET3 + 1.0
        plate = Mim(canvas, x, COLUMN_START, size, size)
        mid = plate.centre[1]
        canvas.rect(MET3, last - TRUNK_WIDTH / 2, mid - 0.6, x, mid + 0.6)
        self.taps[bottom].append(mid)

        # The top plate's wire leaves in the upper quarter, clear of the bottom plate's strap.
        y = plate.y + 0.75 * size
        canvas.rect(MET4, self.trunks[top] - 0.2, y - 0.6, x + CAP_MET4 + 0.6, y + 0.6)
        canvas.via3(self.trunks[top], y)
        self.taps[top].append(y)
        self.right_top = plate.y + size + CAP_MET3

    def beside(self, groups):
        """Groups stacked upwards right of the trunks, above the couplers or the capacitor. Their rails cross to the
        trunks on met4."""
        x = max(self.trunks.values()) + TRUNK_WIDTH / 2 + GROUP_GAP
        y = self.right_top + GROUP_GAP
        for group in groups:
            group.draw(self.canvas, x, y, self.trunks, self.taps, side="left")
            y += group.size()[1] + GROUP_GAP

    def finish(self, ports):
        for net, x in self.trunks.items():
            ys = self.taps[net]
            self.canvas.rect(MET3, x - TRUNK_WIDTH / 2, min(ys) - 0.4, x + TRUNK_WIDTH / 2, max(ys) + 0.4)
        for net in ports:
            self.canvas.label(MET3, net, self.trunks[net], max(self.taps[net]))
        return self.canvas.cell


def matched_resistors(unit, first, second):
    """Two resistors of two halves in series, ABBA between dummies. Each is (end, other end, middle)."""
    a_end, a_far, a_mid = first
    b_end, b_far, b_mid = second
    return Row([(unit, None),
                (unit, {"t": a_end, "b": a_mid}), (unit, {"t": b_end, "b": b_mid}),
                (unit, {"t": b_far, "b": b_mid}), (unit, {"t": a_far, "b": a_mid}),
                (unit, None)], RES_GAP)


def common_centroid(count):
    order = []
    for k in range(count):
        order += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    return order


# kw_mixer

MIXER_UNITS = {
    # gm finger, also the diode and dummies
    "mixer_gm": mos("sky130_fd_pr__nfet_01v8_lvt", 16, 1),
    # quad half switch
    "mixer_switch": mos("sky130_fd_pr__nfet_01v8_lvt", 10, 0.15),
    "mixer_load": resistor(1.41, 31.4 / 2),
    "mixer_gate_bias": resistor(0.35, 39 / 2),
    # turn-on switch across a gate bias resistor, also its dummies
    "mixer_fast": mos("sky130_fd_pr__nfet_01v8", 1, 0.15),
}
MIXER_GM_FINGERS = 9
MIXER_COUPLER = 78.0
MIXER_POLE_CAP = 8.0
# CSP and CSN nearest the column with VSS between them, because the gain is most sensitive to their load
MIXER_TRUNKS = ["CSP", "VSS", "CSN", "VDD", "IFP", "IFN", "LOP", "LON", "IBIAS", "FAST", "GATEP", "GATEN"]
MIXER_PORTS = ["VDD", "VSS", "LOP", "LON", "IFP", "IFN", "IBIAS", "FAST"]


def draw_mixer(layout, units):
    gm, switch, load, bias, fast = (units[name] for name in ("mixer_gm", "mixer_switch", "mixer_load", "mixer_gate_bias",
                                                              "mixer_fast"))

    # gate bias resistors, and the turn-on switches across them between dummies
    fast_row = Row([(fast, None), (fast, {"d": "GATEP", "g": "FAST", "s": "IBIAS"}),
                    (fast, {"d": "GATEN", "g": "FAST", "s": "IBIAS"}), (fast, None)], MOS_GAP)
    bias_group = Group("bias", [matched_resistors(bias, ("IBIAS", "GATEP", "bias_p"), ("IBIAS", "GATEN", "bias_n")), fast_row],
                       [(["VSS", "IBIAS", "GATEP", "GATEN"], ["bias_p", "bias_n"]),
                        (["FAST"], ["VSS", "IBIAS", "GATEP", "GATEN"])], dummy="VSS", ring="p")

    # gm pair, interdigitated, rows crossed
    side = {"A": {"d": "CSP", "g": "GATEP", "s": "VSS"}, "B": {"d": "CSN", "g": "GATEN", "s": "VSS"}}
    diode = {"d": "IBIAS", "g": "IBIAS", "s": "VSS"}
    upper = [(gm, side["AB"[k % 2]]) for k in range(MIXER_GM_FINGERS)]
    lower = [(gm, side["BA"[k % 2]]) for k in range(MIXER_GM_FINGERS)]
    gm_group = Group("gm", [Row([(gm, None), *upper, (gm, diode), (gm, None)], MOS_GAP),
                            Row([(gm, None), *lower, (gm, None), (gm, None)], MOS_GAP)],
                     [(["IBIAS", "GATEP", "GATEN"], ["VSS", "CSP", "CSN", "IBIAS"]),
                      (["GATEN", "GATEP"], ["VSS", "CSN", "CSP"])],
                     dummy="VSS", ring="p")

    # switching quad, cross-quad
    # the lower row takes its rails in the opposite order, so that every switch has one half on a near
    # rail and one on a far rail of each of its nets, and the two LO phases see the same wiring
    pp = {"d": "IFN", "g": "LOP", "s": "CSP"}
    pn = {"d": "IFP", "g": "LON", "s": "CSP"}
    np_ = {"d": "IFP", "g": "LOP", "s": "CSN"}
    nn = {"d": "IFN", "g": "LON", "s": "CSN"}
    quad_group = Group("quad", [Row([(switch, None), (switch, pp), (switch, pn), (switch, np_), (switch, nn), (switch, None)], MOS_GAP),
                                Row([(switch, None), (switch, nn), (switch, np_), (switch, pn), (switch, pp), (switch, None)], MOS_GAP)],
                       [(["LOP", "LON"], ["VSS", "CSP", "CSN", "IFP", "IFN"]),
                        (["LON", "LOP"], ["VSS", "CSN", "CSP", "IFN", "IFP"])],
                       dummy="VSS", ring="p")

    # loads
    load_group = Group("loads", [matched_resistors(load, ("VDD", "IFP", "load_p"), ("VDD", "IFN", "load_n"))],
                       [(["VDD", "IFP", "IFN"], ["load_p", "load_n", "VSS"])], dummy="VDD", ring="p")

    plan = Floorplan(layout, "kw_mixer", [bias_group, gm_group, quad_group, load_group], MIXER_TRUNKS)
    plan.couplers(MIXER_COUPLER, ("RFP", "GATEP"), ("RFN", "GATEN"))

    # output poles on one VSS plate
    canvas, trunks = plan.canvas, plan.trunks
    pole_y = plan.column_top + 4.0
    pole_p = Mim(canvas, 2.0, pole_y, MIXER_POLE_CAP, MIXER_POLE_CAP)
    pole_n = Mim(canvas, 2.0 + MIXER_POLE_CAP + 0.9, pole_y, MIXER_POLE_CAP, MIXER_POLE_CAP)
    for net, (x, y) in (("IFP", pole_p.top("up")), ("IFN", pole_n.top("down")), ("VSS", pole_n.bottom("right"))):
        wire(canvas, MET2, [(x, y), (trunks[net], y)], 0.5)
        canvas.via2(trunks[net], y)
        plan.taps[net].append(y)
    return plan.finish(MIXER_PORTS)


# kw_if1

# the most 1 Mohm segments whose row is no wider than the gate capacitors
IF1_FILTER_SEGMENTS = 20
IF1_UNITS = {
    # tail finger, also the diode and dummies
    "if1_tail": mos("sky130_fd_pr__nfet_01v8", 4, 1),
    # pair finger, also the cascode's
    "if1_pair": mos("sky130_fd_pr__nfet_01v8_lvt", 7, 1),
    "if1_sink": mos("sky130_fd_pr__nfet_01v8", 2, 1),
    "if1_replica": mos("sky130_fd_pr__nfet_01v8_lvt", 1, 1),
    "if1_pmos": mos("sky130_fd_pr__pfet_01v8_lvt", 8, 4),
    "if1_load": resistor(1.41, 64 / 2),
    "if1_gate_bias": resistor(0.35, 69.5 / 2),
    "if1_source": resistor(0.35, 87.5 / 2),
    "if1_lift": resistor(0.35, 130 / 2),
    "if1_filter": resistor(0.35, 1000 / IF1_FILTER_SEGMENTS),
    # gate capacitors, each in one piece
    "if1_filter_cap": mos("sky130_fd_pr__nfet_01v8_lvt", 60, 20),
    "if1_bypass": mos("sky130_fd_pr__nfet_01v8_lvt", 30, 20),
    # turn-on switches and the fast replica's own parts
    "if1_inverter_n": mos("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    "if1_inverter_p": mos("sky130_fd_pr__pfet_01v8_lvt", 1, 0.35),
    "if1_gate_n": mos("sky130_fd_pr__nfet_01v8_lvt", 2, 0.15),
    "if1_gate_p": mos("sky130_fd_pr__pfet_01v8_lvt", 4, 0.35),
    "if1_supply_switch": mos("sky130_fd_pr__pfet_01v8_lvt", 8, 0.35),
    "if1_ground_switch": mos("sky130_fd_pr__nfet_01v8", 4, 0.15),
    "if1_fast_lift": resistor(0.35, 15.4),
    "if1_fast_source": resistor(0.35, 10),
}
IF1_FAST_COPIES = 8
IF1_TAIL_FINGERS = 14
IF1_PAIR_FINGERS = 2
IF1_CASCODE_FINGERS = 4
IF1_COUPLER = 27.4
# The gate trunks stand three pitches clear of VSS and run over the same length. Beside VSS the
# inner one took 11 fF more than the outer, and that imbalance turned the supply ripple on the
# input common mode into a differential signal.
IF1_TRUNKS = ["VDD", "OUTP", "OUTN", "IBIAS", "TG", "tail", "src", "CG", "pref", "cm", "cmh", "rs",
              "FAST", "fastb", "fastvdd", "fastcmh", "fastcm", "fastrs", "fastlow", "VSS", None, None, "GATEP", "GATEN"]
IF1_PORTS = ["VDD", "VSS", "OUTP", "OUTN", "IBIAS", "FAST"]


def chained_resistor(unit, start, end, count):
    """count segments in series between dummies, from the first one's top to the last one's free end."""
    nets = [{"t": start}, *[{}] * (count - 2), {"t" if count % 2 == 0 else "b": end}]
    return Row([(unit, None), *[(unit, pins) for pins in nets], (unit, None)], RES_GAP, chain=True)


def draw_if1(layout, units):
    (tail, pair, sink, replica, pmos, load, bias, source, lift, filter_resistor, filter_cap, bypass, inverter_n,
     inverter_p, gate_n, gate_p, supply_switch, ground_switch, fast_lift, fast_source) = (units[name] for name in IF1_UNITS)

    # gate bias, replica source and lift resistors, and the fast replica's pair
    bias_group = Group("bias", [matched_resistors(bias, ("cmh", "GATEP", "bias_p"), ("cmh", "GATEN", "bias_n")),
                                Row([(source, None), (source, {"t": "rs", "b": "rs_mid"}),
                                     (source, {"t": "VSS", "b": "rs_mid"}), (lift, {"t": "cmh", "b": "lift_mid"}),
                                     (lift, {"t": "cm", "b": "lift_mid"}), (source, None)], RES_GAP),
                                Row([(fast_source, None), (fast_lift, {"t": "fastcmh", "b": "fastcm"}),
                                     (fast_source, {"t": "fastrs", "b": "fastlow"}), (fast_source, None)], RES_GAP)],
                       [(["VSS", "cmh", "GATEP", "GATEN"], ["bias_p", "bias_n"]),
                        (["VSS", "rs", "cmh", "cm"], ["rs_mid", "lift_mid"]),
                        (["VSS", "fastcmh", "fastrs"], ["fastcm", "fastlow"])],
                       dummy="VSS", ring="p")

    # common-mode replica, with the fast copies in the rows of the devices they copy
    half = IF1_FAST_COPIES // 2
    # the fast copies in two rows, with an n-tap in the middle of each, so that no finger is 15 um from a tap (LU.3)
    copy = (pmos, {"d": "fastcmh", "g": "pref", "s": "fastvdd"})
    tap = (Tap(layout, "if1_tap", pmos.height), {"s": "VDD"})
    fast_mirror = Row([(pmos, None), *[copy] * (half // 2), tap, *[copy] * (half - half // 2), (pmos, None)], MOS_GAP)
    switch_row = Row([(inverter_p, None), (inverter_p, {"d": "fastb", "g": "FAST", "s": "VDD"}),
                      (supply_switch, {"d": "fastvdd", "g": "fastb", "s": "VDD"}),
                      (gate_p, {"d": "TG", "g": "fastb", "s": "IBIAS"}), (gate_p, {"d": "CG", "g": "fastb", "s": "cm"}),
                      (gate_p, {"d": "fastcm", "g": "fastb", "s": "cm"}), (gate_p, {"d": "fastcmh", "g": "fastb", "s": "cmh"}),
                      (inverter_p, None)], MOS_GAP)
    pmos_group = Group("mirror", [Row([(pmos, None), (pmos, {"d": "pref", "g": "pref", "s": "VDD"}),
                                       (pmos, {"d": "cmh", "g": "pref", "s": "VDD"}), (pmos, None)], MOS_GAP),
                                  fast_mirror, fast_mirror, switch_row],
                       [(["pref"], ["VDD", "pref", "cmh"]), (["pref"], ["VDD", "fastvdd", "fastcmh"]),
                        (["pref"], ["VDD", "fastvdd", "fastcmh"]),
                        (["FAST", "fastb"], ["VDD", "fastb", "fastvdd", "IBIAS", "TG", "cm", "CG", "fastcm", "cmh", "fastcmh"])],
                       dummy="VDD", ring="n")
    fast_replica = [(replica, {"d": "fastcm", "g": "fastcm", "s": "fastrs"})] * half
    replica_group = Group("replica", [Row([(sink, None), (sink, {"d": "pref", "g": "IBIAS", "s": "VSS"}), (sink, None)], MOS_GAP),
                                      Row([(replica, None), *fast_replica, (replica, {"d": "cm", "g": "cm", "s": "rs"}),
                                           *fast_replica, (replica, None)], MOS_GAP)],
                          [(["IBIAS"], ["VSS", "pref"]), (["cm", "fastcm"], ["VSS", "cm", "rs", "fastcm", "fastrs"])],
                          dummy="VSS", ring="p")

    # turn-on switches to VSS and the n halves of the transmission gates
    switch_group = Group("switches", [Row([(gate_n, None), (gate_n, {"d": "TG", "g": "FAST", "s": "IBIAS"}),
                                           (gate_n, {"d": "CG", "g": "FAST", "s": "cm"}),
                                           (gate_n, {"d": "fastcm", "g": "FAST", "s": "cm"}),
                                           (gate_n, {"d": "fastcmh", "g": "FAST", "s": "cmh"}), (gate_n, None)], MOS_GAP),
                                      Row([(inverter_n, None), (inverter_n, {"d": "fastb", "g": "FAST", "s": "VSS"}),
                                           (ground_switch, {"d": "fastlow", "g": "FAST", "s": "VSS"}), (inverter_n, None)], MOS_GAP)],
                         [(["FAST"], ["VSS", "IBIAS", "TG", "cm", "CG", "fastcm", "cmh", "fastcmh"]),
                          (["FAST"], ["VSS", "fastb", "fastlow"])],
                         dummy="VSS", ring="p")

    # tail and diode
    upper_count = IF1_TAIL_FINGERS // 2 - 1 if IF1_TAIL_FINGERS % 2 == 0 else IF1_TAIL_FINGERS // 2
    finger = {"d": "tail", "g": "TG", "s": "VSS"}
    upper = [(tail, finger)] * upper_count
    upper[upper_count // 2:upper_count // 2] = [(tail, {"d": "IBIAS", "g": "IBIAS", "s": "VSS"})]
    lower = [(tail, finger)] * (IF1_TAIL_FINGERS - upper_count)
    tail_group = Group("tail", [Row([(tail, None), *upper, (tail, None)], MOS_GAP),
                                Row([(tail, None), *lower, (tail, None)], MOS_GAP)],
                       [(["TG", "IBIAS"], ["VSS", "tail", "IBIAS"]), (["TG"], ["VSS", "tail"])], dummy="VSS", ring="p")

    # input pair, common centroid, over the cascode
    side = {"A": {"d": "OUTN", "g": "GATEP", "s": "src"}, "B": {"d": "OUTP", "g": "GATEN", "s": "src"}}
    cascode = [(pair, {"d": "src", "g": "CG", "s": "tail"})] * IF1_CASCODE_FINGERS
    pair_group = Group("pair", [Row([(pair, None), *[(pair, side[k]) for k in common_centroid(IF1_PAIR_FINGERS)], (pair, None)], MOS_GAP),
                                Row([(pair, None), *cascode, (pair, None)], MOS_GAP)],
                       [(["GATEP", "GATEN"], ["VSS", "src", "OUTP", "OUTN"]), (["CG"], ["VSS", "tail", "src"])],
                       dummy="VSS", ring="p")

    # loads
    load_group = Group("loads", [matched_resistors(load, ("VDD", "OUTP", "load_p"), ("VDD", "OUTN", "load_n"))],
                       [(["VDD", "OUTP", "OUTN"], ["load_p", "load_n", "VSS"])], dummy="VDD", ring="p")

    plan = Floorplan(layout, "kw_if1", [bias_group, pmos_group, replica_group, switch_group, tail_group, pair_group, load_group],
                     IF1_TRUNKS)
    plan.couplers(IF1_COUPLER, ("INP", "GATEP"), ("INN", "GATEN"))

    # gate capacitors
    # a substrate tap between the capacitors, because their inner halves are more than 15 um from the ring (LU.2)
    shorted = {"d": "VSS", "s": "VSS"}
    filter_tap = (Tap(layout, "if1_filter_tap", filter_cap.height, well="p"), {"s": "VSS"})
    bypass_tap = (Tap(layout, "if1_bypass_tap", bypass.height, well="p"), {"s": "VSS"})
    cap_group = Group("capacitors", [Row([(filter_cap, {**shorted, "g": "TG"}), filter_tap, (filter_cap, {**shorted, "g": "CG"})], MOS_GAP),
                                     Row([(bypass, {**shorted, "g": "cm"}), bypass_tap, (bypass, {**shorted, "g": "cmh"})], MOS_GAP)],
                      [(["TG", "CG"], ["VSS"]), (["cm", "cmh"], ["VSS"])], dummy="VSS", ring="p")

    # gate filter resistors
    filter_group = Group("filters", [chained_resistor(filter_resistor, "IBIAS", "TG", IF1_FILTER_SEGMENTS),
                                     chained_resistor(filter_resistor, "cm", "CG", IF1_FILTER_SEGMENTS)],
                         [(["VSS", "IBIAS", "TG"], []), (["VSS", "cm", "CG"], [])], dummy="VSS", ring="p")

    plan.beside([cap_group, filter_group])
    # both gate trunks over the same length
    ends = plan.taps["GATEP"] + plan.taps["GATEN"]
    for net in ("GATEP", "GATEN"):
        plan.taps[net] += [min(ends), max(ends)]
    return plan.finish(IF1_PORTS)


# kw_bias

BIAS_TIMER_SEGMENTS = (13, 4, 3)  # the timer's 1 Mohm in 50 um pieces, split at its two taps
BIAS_UNITS = {
    # unit device, also the K devices, the start-up sink, the boost feeds and the dummies
    "bias_unit": mos("sky130_fd_pr__nfet_01v8_lvt", 2, 1),
    "bias_cascode": mos("sky130_fd_pr__nfet_01v8_lvt", 8, 1),
    "bias_kick": mos("sky130_fd_pr__nfet_01v8", 0.42, 2),
    # cascode level diode, also the pull-downs of the timer's inverters
    "bias_level": mos("sky130_fd_pr__nfet_01v8", 0.42, 8),
    "bias_mirror": mos("sky130_fd_pr__pfet_01v8_lvt", 16, 4),
    "bias_feed": mos("sky130_fd_pr__pfet_01v8_lvt", 2, 4),
    "bias_pullup": mos("sky130_fd_pr__pfet_01v8_lvt", 0.42, 20),
    "bias_boost": mos("sky130_fd_pr__pfet_01v8_lvt", 12, 1),
    # enable switches, gates and the timer's minimum inverters, also their dummies
    "bias_switch_n": mos("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    "bias_switch_p": mos("sky130_fd_pr__pfet_01v8", 0.84, 0.15),
    # pull-ups of the timer's inverters
    "bias_timer_p": mos("sky130_fd_pr__pfet_01v8", 2, 0.5),
    # the mixer diodes' switch, and the diodes as kw_mixer's bias diode finger, also their dummies
    "bias_diode_switch": mos("sky130_fd_pr__nfet_01v8", 2, 0.15),
    "bias_mixer_diode": mos("sky130_fd_pr__nfet_01v8_lvt", 16, 1),
    # R_B in one piece, since halves would add an end resistance to the bias current's only reference
    "bias_resistor": resistor(1.41, 61.6),
    "bias_timer": resistor(0.35, 1000 / sum(BIAS_TIMER_SEGMENTS)),
}
BIAS_TIMER_CAP = 34.0
BIAS_MIXER_DIODES = 9
BIAS_OUTPUTS = ["IB_MIX", "IB_IF1", "IB_IF2", "IB_DET", "IB_SLC"]
# The timer's raw nodes stay off the trunks, because the 0.42/8 nfets that pull them down are weak, and
# join in the column on links. tcb, tapb and tapmb, which the minimum inverters drive, stand next to it.
# pbias stands between VDD and rtop, which sits at VDD once EN is high, and nbias between tc and VSS. Beside
# IB_SLC and nbias, pbias carried 26 fF to nbias and 15 fF to IB_SLC, and the outputs followed a supply
# ripple of 3 to 12 MHz by 2.6 to 2.7 uA/V at ss against 1.0 to 1.1 uA/V in the schematic; the detector's
# tail carries it onto DET - REF as a change of the mark's step.
BIAS_TRUNKS = ["tcb", "tapb", "tapmb", "rtop", "pbias", "VDD", *BIAS_OUTPUTS, "start", "ncas", "ndrn", "nsrc", "bsrc", "pboost",
               "mbsrc", "pmboost", "mixd", "pu1", "EN", "ENB", "FAST", "fastb", "boostb", "boost", "mboostb", "mboost",
               "tap", "tapm", "tc", "nbias", "VSS"]
BIAS_PORTS = ["VDD", "VSS", *BIAS_OUTPUTS, "EN", "FAST", "nbias", "pbias"]


def row_width(entries):
    return sum(unit.width for unit, _ in entries) + MOS_GAP * (len(entries) - 1)


def left_edge(entries, index):
    """Left edge of an entry of a row, from the row's centre, since every row is centred on its group."""
    return row_width(entries[:index]) + MOS_GAP - row_width(entries) / 2 if index else -row_width(entries) / 2


def centre(pin):
    return (pin[0] + pin[2]) / 2


def tapped_resistor(unit, start, taps, end, counts):
    """Chains in one row, joined by the straps that the taps reach, between dummies."""
    nets = [{} for _ in range(sum(counts))]
    nets[0]["t"] = start
    last = -1
    for tap, count in zip(taps, counts):
        last += count
        nets[last]["b" if last % 2 == 0 else "t"] = tap
    nets[-1]["t" if len(nets) % 2 == 0 else "b"] = end
    return Row([(unit, None), *[(unit, pins) for pins in nets], (unit, None)], RES_GAP, chain=True)


def chain_rails(row, tie):
    """A chained row's rails, read from the side each of its nets landed on, so that the taps' sides follow
    the segment counts, and the dummies' tie above."""
    pins = [pins for _, pins in row.entries if pins]
    return [tie, *[p["t"] for p in pins if "t" in p]], [p["b"] for p in pins if "b" in p]


def draw_bias(layout, units):
    (unit, cascode, kick, level, mirror, feed, pullup, boost_unit, switch_n, switch_p, timer_p, diode_switch, mixer_diode,
     resistor_unit, timer_unit) = (units[name] for name in BIAS_UNITS)
    n_tap = Tap(layout, "bias_tap", mirror.height)
    boost_tap = Tap(layout, "bias_boost_tap", boost_unit.height)
    # the rows of small nfets are too low for a tap with a contact, so their taps set the row's height
    p_tap = Tap(layout, "bias_p_tap", 2.4, well="p")
    gate_tap = Tap(layout, "bias_gate_tap", 2.4)

    # unit device centred among the four K devices, then the cascode, the start-up sink and the feeds of both boosts
    k_side = {"d": "ndrn", "g": "nbias", "s": "nsrc"}
    diode = {"d": "nbias", "g": "nbias", "s": "VSS"}
    feed_boost = (unit, {"d": "bsrc", "g": "nbias", "s": "VSS"})
    feed_mixer = (unit, {"d": "mbsrc", "g": "nbias", "s": "VSS"})
    unit_group = Group("unit", [Row([(unit, None), (unit, k_side), (unit, k_side), (unit, diode),
                                     (unit, k_side), (unit, k_side), (unit, None)], MOS_GAP),
                                Row([(unit, None), (unit, {"d": "start", "g": "nbias", "s": "VSS"}),
                                     (cascode, {"d": "pbias", "g": "ncas", "s": "ndrn"}), feed_boost, feed_boost,
                                     feed_boost, feed_mixer, feed_mixer, feed_mixer, (unit, None)], MOS_GAP)],
                       [(["nbias"], ["VSS", "nsrc", "ndrn", "nbias"]),
                        (["nbias", "ncas"], ["VSS", "start", "pbias", "ndrn", "bsrc", "mbsrc"])],
                       dummy="VSS", ring="p")

    # standard-Vt nfets: off switches, injector and its switch, the gates' pull-downs, the mixer diodes' switch, level diode
    # substrate taps in each row, because its middle is more than 15 um from the ring (LU.2)
    def off(net):
        return switch_n, {"d": net, "g": "ENB", "s": "VSS"}

    switch_row = Row([(switch_n, None), *[off(net) for net in ["IB_SLC", "IB_IF2", "IB_MIX", "nbias", "ncas", "tc",
                                                                   "IB_IF1", "IB_DET"]],
                      (p_tap, {"s": "VSS"}), (switch_n, {"d": "ENB", "g": "EN", "s": "VSS"}),
                      (kick, {"d": "inj", "g": "start", "s": "VSS"}), (switch_n, {"d": "pbias", "g": "EN", "s": "inj"}),
                      (p_tap, {"s": "VSS"}), (switch_n, {"d": "boostb", "g": "EN", "s": "boostn"}),
                      (switch_n, {"d": "mboostb", "g": "EN", "s": "mboostn"}),
                      (switch_n, {"d": "fastb", "g": "ENB", "s": "VSS"}), (switch_n, {"d": "boostn", "g": "tapb", "s": "VSS"}),
                      (switch_n, {"d": "mboostn", "g": "tapmb", "s": "VSS"}), (switch_n, {"d": "fastb", "g": "tcb", "s": "VSS"}),
                      (level, {"d": "ncas", "g": "ncas", "s": "VSS"}), (level, {"d": "ncas", "g": "ncas", "s": "VSS"})], MOS_GAP)
    drive_row = Row([(switch_n, None), (switch_n, {"d": "FAST", "g": "fastb", "s": "VSS"}),
                     (switch_n, {"d": "FAST", "g": "fastb", "s": "VSS"}), (switch_n, {"d": "boost", "g": "boostb", "s": "VSS"}),
                     (switch_n, {"d": "mboost", "g": "mboostb", "s": "VSS"}),
                     (switch_n, {"d": "pboost", "g": "boost", "s": "bsrc"}),
                     (switch_n, {"d": "pmboost", "g": "mboost", "s": "mbsrc"}),
                     (diode_switch, {"d": "IB_MIX", "g": "mboost", "s": "mixd"}), (switch_n, {"d": "tc", "g": "start", "s": "VSS"}),
                     (p_tap, {"s": "VSS"}), (switch_n, None)], MOS_GAP)

    # timer's inverters, each followed by its two minimum inverters
    # The nfets are the standard group's top row and the pfets the gates group's bottom row, each long nfet's
    # drain under its pfet's drain, so that the raw node and the node after it join on short links across the gap.
    # The two minimum inverters stand 2 um apart, which takes the middle node's link that far from the raw
    # node's. The middle node swings against the raw node, and the 1.5 fF between links 1 um apart
    # lengthened FAST and the boosts by about 20 ns at ss.
    chains = [(gate, gate + "r", gate + "n", gate + "b") for gate in ("tc", "tap", "tapm")]
    raw, middle = tuple(chain[1] for chain in chains), tuple(chain[2] for chain in chains)
    apart = (Space(2.0), None)
    n_chains = [[(level, {"d": r, "g": g, "s": "VSS"}), (switch_n, {"d": m, "g": r, "s": "VSS"}), apart,
                 (switch_n, {"d": b, "g": m, "s": "VSS"})] for g, r, m, b in chains]
    p_chains = [[(timer_p, {"d": r, "g": g, "s": "VDD"}), (switch_p, {"d": m, "g": r, "s": "VDD"}), apart,
                 (switch_p, {"d": b, "g": m, "s": "VDD"})] for g, r, m, b in chains]
    timer_n_row = Row([(switch_n, None), *[entry for chain in n_chains for entry in chain], (switch_n, None)], MOS_GAP)
    spread = Space(row_width(n_chains[0]) - row_width(p_chains[0]) - MOS_GAP)
    p_entries = [(switch_p, None), (Space(0.0), None), *p_chains[0], (spread, None), *p_chains[1], (spread, None),
                 *p_chains[2], (switch_p, None)]
    offset = left_edge(timer_n_row.entries, 1) + centre(level.pins["d"]) - left_edge(p_entries, 2) - centre(timer_p.pins["d"])
    assert offset >= 0
    p_entries[1] = (Space(2 * offset), None)
    timer_p_row = Row(p_entries, MOS_GAP)

    # the timer's nfets on top, the drive row under them and the switch row at the bottom
    standard_group = Group("standard", [timer_n_row, drive_row, switch_row],
                           [([raw, middle, "tc", "tap", "tapm"], [raw, middle, "VSS", "tcb", "tapb", "tapmb"]),
                            (["fastb", "boostb", "mboostb", "boost", "mboost", "start"],
                             ["VSS", "FAST", "boost", "mboost", "pboost", "bsrc", "pmboost", "mbsrc", "IB_MIX", "mixd", "tc"]),
                            (["ENB", "EN", "start", "ncas", "tcb", "tapb", "tapmb"],
                             ["VSS", *BIAS_OUTPUTS, "nbias", "pbias", "ncas", "tc", "ENB", "inj", "fastb", "boostb", "boostn",
                              "mboostb", "mboostn"])],
                           dummy="VSS", ring="p")

    # standard-Vt pfets: enable inverter, off switch of pbias, gates, timer's inverters
    # an n-tap in the middle of the gate row, because the timer's row widens the ring past 30 um (LU.3)
    enable_row = Row([(switch_p, None), (switch_p, {"d": "ENB", "g": "EN", "s": "VDD"}),
                      (switch_p, {"d": "pbias", "g": "EN", "s": "VDD"}), (switch_p, {"d": "boostb", "g": "EN", "s": "VDD"}),
                      (switch_p, {"d": "mboostb", "g": "EN", "s": "VDD"}), (switch_p, {"d": "rtop", "g": "ENB", "s": "VDD"}),
                      (switch_p, None)], MOS_GAP)
    gate_row = Row([(switch_p, None), (switch_p, {"d": "FAST", "g": "fastb", "s": "VDD"}),
                    (switch_p, {"d": "FAST", "g": "fastb", "s": "VDD"}), (switch_p, {"d": "boost", "g": "boostb", "s": "VDD"}),
                    (switch_p, {"d": "pboost", "g": "boost", "s": "VDD"}), (switch_p, {"d": "mboost", "g": "mboostb", "s": "VDD"}),
                    (switch_p, {"d": "pmboost", "g": "mboost", "s": "VDD"}), (gate_tap, {"s": "VDD"}),
                    (switch_p, {"d": "fastp", "g": "ENB", "s": "VDD"}), (switch_p, {"d": "boostb", "g": "tapb", "s": "VDD"}),
                    (switch_p, {"d": "mboostb", "g": "tapmb", "s": "VDD"}),
                    (switch_p, {"d": "fastb", "g": "tcb", "s": "fastp"}), (switch_p, None)], MOS_GAP)
    gate_group = Group("gates", [enable_row, gate_row, timer_p_row],
                       [(["EN", "ENB"], ["pbias", "VDD", "ENB", "boostb", "mboostb", "rtop"]),
                        (["ENB", "tcb", "fastb", "tapb", "boostb", "boost", "tapmb", "mboostb", "mboost"],
                         ["VDD", "fastp", "fastb", "FAST", "boostb", "boost", "pboost", "mboostb", "mboost", "pmboost"]),
                        ([raw, middle, "tc", "tap", "tapm"], [raw, middle, "VDD", "tcb", "tapb", "tapmb"])],
                       dummy="VDD", ring="n")

    # mirror and boost units, each around its own diode, then the cascode feed and the start-up pull-ups
    # n-taps between pairs of mirror devices and beside the boost units, because the lower parts of their
    # fingers are more than 15 um from the ring (LU.3)
    def copy(net):
        return mirror, {"d": net, "g": "pbias", "s": "VDD"}

    def boost(net, gate="pboost"):
        return boost_unit, {"d": net, "g": gate, "s": "VDD"}

    tap = (n_tap, {"s": "VDD"})
    mirror_row = Row([(mirror, None), copy("IB_SLC"), tap, copy("IB_IF2"), copy("IB_MIX"), tap, copy("pbias"),
                      copy("nbias"), tap, copy("IB_IF1"), copy("IB_DET"), tap, (mirror, None)], MOS_GAP)
    boost_row = Row([(boost_tap, {"s": "VDD"}), (boost_unit, None), boost("IB_IF2"), boost("pboost"),
                     boost("IB_IF1"), boost("IB_DET"), (boost_unit, None), (boost_tap, {"s": "VDD"}),
                     (feed, {"d": "ncas", "g": "pbias", "s": "VDD"}), (pullup, {"d": "start", "g": "nbias", "s": "pu1"}),
                     (feed, {"d": "ncas", "g": "pbias", "s": "VDD"})], MOS_GAP)
    mixer_boost_row = Row([(boost_tap, {"s": "VDD"}), (boost_unit, None), boost("IB_MIX", "pmboost"),
                           boost("pmboost", "pmboost"), boost("IB_MIX", "pmboost"), boost("IB_MIX", "pmboost"),
                           (boost_unit, None), (boost_tap, {"s": "VDD"})], MOS_GAP)
    pullup_row = Row([(feed, None), (pullup, {"d": "pu1", "g": "nbias", "s": "pu2"}),
                      (pullup, {"d": "pu2", "g": "nbias", "s": "VDD"}), (feed, None)], MOS_GAP)
    mirror_group = Group("mirror", [mirror_row, boost_row, mixer_boost_row, pullup_row],
                         [(["pbias"], ["VDD", "pbias", "nbias", *BIAS_OUTPUTS]),
                          (["pboost", "nbias", "pbias"], ["VDD", "pboost", "IB_IF1", "IB_IF2", "IB_DET", "ncas", "start", "pu1"]),
                          (["pmboost"], ["VDD", "pmboost", "IB_MIX"]),
                          (["nbias"], ["VDD", "pu1", "pu2"])],
                         dummy="VDD", ring="n")

    plan = Floorplan(layout, "kw_bias", [unit_group, standard_group, gate_group, mirror_group], BIAS_TRUNKS,
                     links=[*raw, *middle])

    # turn-on timer, R_B and the mixer diodes right of the trunks, the timer's capacitor at the bottom
    plan.capacitor(BIAS_TIMER_CAP, "tc", "VSS")
    timer_row = tapped_resistor(timer_unit, "rtop", ["tap", "tapm"], "tc", BIAS_TIMER_SEGMENTS)
    timer_group = Group("timer", [timer_row], [chain_rails(timer_row, "VSS")], dummy="VSS", ring="p")
    resistor_group = Group("resistor", [Row([(resistor_unit, None), (resistor_unit, {"t": "nsrc", "b": "VSS"}),
                                             (resistor_unit, None)], RES_GAP)],
                           [(["VSS", "nsrc"], ["VSS"])], dummy="VSS", ring="p")
    diodes = [(mixer_diode, {"d": "mixd", "g": "IB_MIX", "s": "VSS"})] * BIAS_MIXER_DIODES
    diode_group = Group("diodes", [Row([(mixer_diode, None), *diodes, (mixer_diode, None)], MOS_GAP)],
                        [(["IB_MIX"], ["VSS", "mixd"])], dummy="VSS", ring="p")
    plan.beside([timer_group, resistor_group, diode_group])
    return plan.finish(BIAS_PORTS)


def build(name, unit_table, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    units = {unit: Unit(layout, unit, UNIT_DIR / f"{unit}.gds", "mos" if "fet" in device else "res")
             for unit, (device, _) in unit_table.items()}
    cell = draw(layout, units)
    cell.write(str(GDS_DIR / f"{name}.gds"))


def main():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    generate(MIXER_UNITS | IF1_UNITS | BIAS_UNITS)
    build("kw_bias", BIAS_UNITS, draw_bias)
    build("kw_mixer", MIXER_UNITS, draw_mixer)
    build("kw_if1", IF1_UNITS, draw_if1)


if __name__ == "__main__":
    main()
