"""Placement and wiring of the block around the drawn core.

The bias devices stand in bands to the left of the core, pads up, with the reference strip in a
column of its own beside them. Each terminal drops a met2 stub into the routing channel below its
band (drains and lower resistor heads) or above it (gates and upper heads), where its net has a
met3 track. Nets that leave a channel climb met3 spines between the bias ring and the core, which the
tracks reach on met4, and the core's ports join the spines on short met2 links, met4 bridges (node A)
or met3 tabs (GND). A transistor band's sources and taps on GND or VDD rise instead to a met3 and met4
plate over the band, and one band of each net carries its plate across on met4 to that net's spine and
the core's own plate. The load strips stand above the core on its IF trunks.
"""
import json
import statistics
from pathlib import Path

import klayout.db as db

from .geometry import Drawing, microns
from .rules import (CONTACT, CONTACT_ENCLOSURE, CONTACT_PITCH, DIFF, IMPLANT_OVERLAP, LABEL, LI, LICON, MCON, MET1,
                    MET2, MET3, MET3_SPACE, NSDM, NWELL, PSDM, RING_WIDTH, TAP, UNIT_GAP, VIA1, VIA1_PITCH, VIA1_SIZE,
                    VIA2, VIA2_SIZE, WELL_OVERLAP, half, snap)

POLY, VIA3, MET4 = (66, 20), (70, 44), (71, 20)
LABELS = {**LABEL, MET4: (71, 5)}
# a resistor's marker, implant and nitride cut, which must cover the gaps of an array
STRIP_MARKERS = ((86, 20), (94, 20), (95, 20))

# rules and pitches in nm
VIA3_SIZE = 200
VIA_PITCH = 400
VIA_INSET = 100
# met1 landing of a via1 on a 0.23 um stripe, with the wider enclosure along the stripe
PATCH_WIDTH, PATCH_HEIGHT = 260, 320
GATE_BAR = 330
STUB = 280
VIA1_REACH, VIA2_REACH = 160, 185
TRACK, TRACK_PITCH, TRACK_END = 330, 650, 300
# a track is long enough for met3's minimum area even under a single stub
TRACK_LENGTH = 1200
CHANNEL_MARGIN = 600
SPINE, SUPPLY_SPINE = 400, 1000
# GND's spine merges with the core's plate, which is wide metal, so every spine keeps 0.4 um and more
SPINE_SPACE = 450
STRIP_GAP = 1000
TAP_WIDTH, TAP_GAP = 410, 700
TIE_HEIGHT = 1800
GUARD_CLEARANCE = 1000
BIAS_GAP, CORE_GAP = 500, 1000
LINK_OVERLAP = 500
TAB_INSET = 300
BRIDGE, BRIDGE_PATCH, BRIDGE_SPACE = 500, 700, 500
STRAP = 600
# Supply plates over the transistor bands are wide metal, so their via3 can stand sparse. A band's
# crossing reaches this far into the core over the core's own plate of its net.
PLATE_PITCH = 1200
LANDING = 4000

# loads: the gap between strips' outlines (1 um of poly), and the IF bars between the core's top edge and the strips
LOAD_GAP = 600
BAR, BAR_SPACE = 500, 500
# The core's supply plates end at its top edge and are wider than 3 um, so met3 above keeps 0.4 um.
CORE_TOP_SPACE = 600

TAP_NAME = "tap"


class BlockDrawing(Drawing):
    # the core's drawing, read in first, with met4 and cuts placed by their centres

    def __init__(self, cell, core_path):
        if not core_path.is_file():
            raise SystemExit(f"{core_path} is missing; place.py draws it")
        layout = db.Layout()
        layout.dbu = 0.001
        layout.read(str(core_path))
        super().__init__(cell, layout)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def put(self, cell, x, y):
        self.place(cell, db.Trans(snap(x), snap(y)))

    def cut(self, layer, size, x, y):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def centred_cuts(self, layer, size, left, bottom, right, top, pitch=VIA_PITCH):
        # as many cut centres as fit between left and right, bottom and top, centred there
        columns = max(1, (right - left) // pitch + 1)
        rows = max(1, (top - bottom) // pitch + 1)
        x0 = half(left + right - (columns - 1) * pitch)
        y0 = half(bottom + top - (rows - 1) * pitch)
        for column in range(columns):
            for row in range(rows):
                self.cut(layer, size, x0 + column * pitch, y0 + row * pitch)

    def via(self, layer, size, left, bottom, right, top, pitch=VIA_PITCH):
        # cuts over a box of metal on both sides, kept off its edges
        inset = VIA_INSET + size // 2
        self.centred_cuts(layer, size, left + inset, bottom + inset, right - inset, top - inset, pitch)

    def doubled(self, left, bottom, right, top):
        # a supply stripe doubled on met2, with via1 and via2 all along it, under the band's plate
        centre = half(left + right)
        lower, upper = max(right - left, PATCH_WIDTH), max(right - left, STUB)
        self.box(MET1, centre - lower // 2, bottom, centre + lower // 2, top)
        self.box(MET2, centre - upper // 2, bottom, centre + upper // 2, top)
        self.centred_cuts(VIA1, VIA1_SIZE, centre, bottom + VIA1_REACH, centre, top - VIA1_REACH, VIA1_PITCH)
        self.centred_cuts(VIA2, VIA2_SIZE, centre, bottom + VIA2_REACH, centre, top - VIA2_REACH)

    def plate(self, left, bottom, right, top):
        # met3 and met4 over the same box, joined by a sparse via3 array
        self.box(MET3, left, bottom, right, top)
        self.box(MET4, left, bottom, right, top)
        self.via(VIA3, VIA3_SIZE, left, bottom, right, top, PLATE_PITCH)

    def tap_strip(self, left, bottom, right, top, implant):
        for layer in (TAP, LI, MET1):
            self.box(layer, left, bottom, right, top)
        self.box(implant, left - IMPLANT_OVERLAP, bottom - IMPLANT_OVERLAP,
                 right + IMPLANT_OVERLAP, top + IMPLANT_OVERLAP)
        margin, end = CONTACT_ENCLOSURE, CONTACT_ENCLOSURE + 200
        for layer in (LICON, MCON):
            self.cuts(layer, CONTACT, CONTACT_PITCH, left + margin, bottom + end, right - margin, top - end)


class Pin:
    # where a terminal's stub starts: a via1 at (x, y), and the side of its channel
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.y + dy, self.side)


class Device:
    """A generated transistor or resistor strip, moved so that its outline starts at the origin."""

    def __init__(self, layout, path, cell_name):
        if not path.is_file():
            raise SystemExit(f"{path} is missing; Magic writes it with the devices script")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise SystemExit(f"{path} is unreadable: {str(error).splitlines()[0]}") from None
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path} holds {len(tops)} top cells, not one")
        scale = db.ICplxTrans(source.dbu / layout.dbu)
        regions = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            region = db.Region(tops[0].begin_shapes_rec(index)).transformed(scale)
            if not region.is_empty():
                regions[(info.layer, info.datatype)] = region
        if MET1 not in regions or POLY not in regions:
            raise SystemExit(f"{path} holds no device")
        outline = db.Box()
        for region in regions.values():
            outline += region.bbox()
        self.regions = {key: region.moved(-outline.left, -outline.bottom) for key, region in regions.items()}
        self.cell = layout.create_cell(cell_name)
        for key, region in self.regions.items():
            self.cell.shapes(layout.layer(*key)).insert(region)
        self.width, self.height = outline.width(), outline.height()

        metal = [polygon.bbox() for polygon in self.regions[MET1].merged().each()]
        if DIFF in regions:
            self.kind = "mos"
            diffusion = self.regions[DIFF].bbox()
            metal.sort(key=lambda shape: shape.left)
            self.stripes = [shape for shape in metal if shape.bottom < diffusion.top]
            pads = [shape for shape in metal if shape.bottom >= diffusion.top]
            if not pads or not self.stripes:
                raise SystemExit(f"{path} has no gate contacts above its diffusion")
            bottom = min(pad.bottom for pad in pads)
            self.bar = db.Box(pads[0].left, bottom, pads[-1].right, bottom + GATE_BAR)
            self.height = max(self.height, self.bar.top)
        else:
            self.kind = "strip"
            self.heads = sorted(metal, key=lambda shape: shape.bottom)
            if len(self.heads) != 2:
                raise SystemExit(f"{path} has {len(self.heads)} pieces of met1, not the two heads of a strip")

    def pins(self, nets):
        """Every stripe down and the gate up; a strip's lower head down and its upper head up."""
        if self.kind == "mos":
            found = [Pin(nets["s"] if index % 2 == 0 else nets["d"], stripe.center().x,
                         stripe.bottom + PATCH_HEIGHT // 2, "down") for index, stripe in enumerate(self.stripes)]
            found.append(Pin(nets["g"], half(self.bar.left + self.bar.right), self.bar.bottom + GATE_BAR // 2, "up"))
            return found
        lower, upper = self.heads
        return [Pin(nets["lower"], lower.center().x, lower.bottom + PATCH_HEIGHT // 2, "down"),
                Pin(nets["upper"], upper.center().x, upper.top - PATCH_HEIGHT // 2, "up")]

    def landings(self, drawing, x, y):
        # a met1 patch for the via1 at the foot of each stripe, and one bar across the gate pads
        if self.kind != "mos":
            return
        for stripe in self.stripes:
            centre = x + stripe.center().x
            drawing.box(MET1, centre - PATCH_WIDTH // 2, y + stripe.bottom, centre + PATCH_WIDTH // 2,
                        y + stripe.bottom + PATCH_HEIGHT)
        drawing.box(MET1, x + self.bar.left, y + self.bar.bottom, x + self.bar.right, y + self.bar.top)


class Member:
    # a device or a tap strip in its band
    def __init__(self, name, device, width, height, pins, implant=None, nets=None):
        self.name, self.device, self.width, self.height = name, device, width, height
        self.local_pins, self.implant, self.nets = pins, implant, nets or {}
        self.x = self.y = 0

    def pins(self, side, skipped=None):
        return [pin.moved(self.x, self.y) for pin in self.local_pins if pin.side == side and pin.net != skipped]

    def metal_of(self, net):
        """The met1 of the member that carries net: a tap strip whole, or a transistor's stripes."""
        if self.device is None:
            whole = db.Box(self.x, self.y, self.x + self.width, self.y + self.height)
            return [whole] if net in self.nets.values() else []
        if self.device.kind != "mos":
            return []
        return [stripe.moved(self.x, self.y) for index, stripe in enumerate(self.device.stripes)
                if self.nets["s" if index % 2 == 0 else "d"] == net]


def gap_between(left, right):
    if TAP_NAME in (left.name, right.name):
        return TAP_GAP
    if "strip" in (left.device.kind, right.device.kind):
        return STRIP_GAP
    return UNIT_GAP


class Band:
    # a transistor band's supply goes up to its plate, so it takes no track in the channels
    def __init__(self, kind, members, plate=None):
        self.kind, self.members, self.plate = kind, members, plate
        self.height = max(member.height for member in members)
        self.width = (sum(member.width for member in members)
                      + sum(gap_between(left, right) for left, right in zip(members, members[1:])))
        self.bottom = 0

    def pins(self, side):
        return [pin for member in self.members for pin in member.pins(side, self.plate)]

    def nets(self, side):
        return [pin.net for member in self.members for pin in member.local_pins
                if pin.side == side and pin.net != self.plate]

    def box(self):
        left = self.members[0].x
        return db.Box(left, self.bottom, left + self.width, self.bottom + self.height)


class Channel:
    # the tracks between two bands: the up pins of the band below, then the down pins of the band above
    def __init__(self, up, down):
        self.nets = []
        for side, nets in (("up", up), ("down", down)):
            for net in nets:
                if (side, net) not in self.nets:
                    self.nets.append((side, net))
        self.height = (len(self.nets) - 1) * TRACK_PITCH + TRACK + 2 * CHANNEL_MARGIN if self.nets else 0
        self.bottom = 0

    def track(self, side, net):
        bottom = self.bottom + CHANNEL_MARGIN + self.nets.index((side, net)) * TRACK_PITCH
        return bottom, bottom + TRACK


def read_core(layout, name):
    """The core's ports by label: met2 that reaches its left edge, met3 trunks, and met3 plates at the left edge."""
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"the core's GDS holds no cell {name}")

    def named(layer):
        texts = [(shape.text.string, db.Point(shape.text.x, shape.text.y))
                 for shape in cell.shapes(layout.layer(*LABEL[layer])).each(db.Shapes.STexts)]
        for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().each():
            names = [text for text, point in texts if polygon.inside(point)]
            if names:
                yield names[0], polygon

    outline = db.Box()
    for layer in (MET1, MET2, MET3):
        outline += db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()
    edge = db.Region(db.Box(outline.left, outline.bottom, outline.left + LINK_OVERLAP, outline.top))
    links, trunks, plates = {}, {}, {}
    wires, tops = list(named(MET2)), list(named(MET3))
    for net, polygon in wires:
        if polygon.bbox().left == outline.left and polygon.is_box():
            links[net] = (polygon.bbox().bottom, polygon.bbox().top)
    for net, polygon in tops:
        if polygon.is_box() and polygon.bbox().width() < 3000:
            trunks[net] = polygon.bbox()
        pieces = [piece.bbox() for piece in (db.Region(polygon) & edge).each()]
        if pieces:
            plates[net] = pieces

    # every met3 plate at the left edge by net, an unlabelled one taking the net of the met2 under its via2
    areas = {}
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*VIA2)))
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*MET3))).merged().each():
        if (db.Region(polygon) & edge).is_empty():
            continue
        names = [net for net, found in tops if found == polygon]
        if not names:
            under = cuts & db.Region(polygon)
            names = [net for net, wire in wires if not (under & db.Region(wire)).is_empty()]
        if names:
            areas.setdefault(names[0], db.Region()).insert(polygon)
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).bbox()
    return {"cell": cell, "box": outline, "links": links, "trunks": trunks, "plates": plates, "areas": areas,
            "diffusion_bottom": diffusion.bottom}


def strip_ends(resistor, core_ports):
    # the end that leaves for the core takes the upper head, nearer the core's ports
    if resistor["n"] in core_ports:
        return {"upper": resistor["n"], "lower": resistor["p"]}
    return {"upper": resistor["p"], "lower": resistor["n"]}


def device_nets(name, data):
    if name in data["DEVICES"]:
        return data["DEVICES"][name]
    ends = strip_ends(data["RESISTORS"][name], data["CORE_PORTS"])

    # The reference current enters its node's spine in the first channel. A strip that taps the node
    # (RB1, RB2) turns that end up, into the channel of the diode's drain, because a tap on the
    # reference's track would sit a millivolt above the mirrors' gates.
    fed = strip_ends(data["RESISTORS"][data["REFERENCE"]], data["CORE_PORTS"])["lower"]
    if name != data["REFERENCE"] and ends["lower"] == fed:
        ends = {"upper": ends["lower"], "lower": ends["upper"]}
    return ends


def overlaps(low, high, spans, space):
    return any(low < top + space and high > bottom - space for bottom, top in spans)


class Block:
    def __init__(self, data):
        self.data = data
        self.drawing = BlockDrawing(data["CELL"], Path(data["CORE_GDS"]))
        self.core = read_core(self.drawing.layout, data["CORE"])
        folder = Path(data["DEVICE_FOLDER"])
        names = [name for band in data["BANDS"] for name in band["devices"]]
        self.devices = {}
        for name in [*names, data["REFERENCE"], *data["LOADS"]["order"]]:
            if name not in self.devices:
                self.devices[name] = Device(self.drawing.layout, folder / f"{name}.gds", f"{data['CELL']}_{name}")
        self.anchors, self.places, self.reach = {}, {}, {}

    def anchor(self, net, layer, x, y, rank):
        # a port is labelled on its best piece of metal in the top cell: a link, then a spine, then a track
        if net in self.data["PORTS"] and (net not in self.anchors or rank < self.anchors[net][0]):
            self.anchors[net] = (rank, layer, x, y)

    def extend(self, net, bottom, top):
        low, high = self.reach.get(net, (bottom, top))
        self.reach[net] = (min(low, bottom), max(high, top))

    def record(self, name, device, x, y):
        self.places.setdefault(name, []).append([round((x + device.width / 2) / 1000, 3),
                                                 round((y + device.height / 2) / 1000, 3)])

    def stub(self, pin, track_y):
        # met2 from the pin's via1 to the via2 on its track
        if pin.y > track_y:
            bottom, top = track_y - VIA2_REACH, pin.y + VIA1_REACH
        else:
            bottom, top = pin.y - VIA1_REACH, track_y + VIA2_REACH
        self.drawing.box(MET2, pin.x - STUB // 2, bottom, pin.x + STUB // 2, top)
        self.drawing.cut(VIA1, VIA1_SIZE, pin.x, pin.y)
        self.drawing.cut(VIA2, VIA2_SIZE, pin.x, track_y)

    def member(self, name):
        device = self.devices[name]
        nets = device_nets(name, self.data)
        return Member(name, device, device.width, device.height, device.pins(nets), nets=nets)

    def bands(self):
        data = self.data
        bands = []
        for entry in data["BANDS"]:
            members = [self.member(name) for name in entry["devices"]]
            net = None
            # a transistor band ends in tap strips, which keep each diffusion within reach of a tap
            if entry["kind"] in ("n", "p"):
                net = data["SUPPLY"] if entry["kind"] == "p" else data["GROUND"]
                implant = NSDM if entry["kind"] == "p" else PSDM
                height = max(member.height for member in members)
                taps = [Member(TAP_NAME, None, TAP_WIDTH, height, [], implant, {"tap": net}) for _ in range(2)]
                members = [taps[0], *members, taps[1]]
            bands.append(Band(entry["kind"], members, net))
        return bands

    def node_a(self):
        # the core's trunks that end inside it
        return [net for net, box in self.core["trunks"].items() if box.top < self.core["box"].top]

    def bias(self):
        """The bias bands and the reference, their channels and ring, and the spines beside the core."""
        data, drawing = self.data, self.drawing
        ground = data["GROUND"]
        bands = self.bands()
        reference = self.devices[data["REFERENCE"]]
        reference_pins = reference.pins(device_nets(data["REFERENCE"], data))

        # vertical: a channel below each band and one above the last; the reference stands beside the bands
        y = RING_WIDTH + GUARD_CLEARANCE
        up, channels = [], []
        for index, band in enumerate(bands):
            down = band.nets("down") + ([pin.net for pin in reference_pins if pin.side == "down"] if index == 0 else [])
            channel = Channel(up, down)
            channel.bottom = y
            channels.append(channel)
            band.bottom = channel.bottom + channel.height
            y = band.bottom + band.height
            up = band.nets("up")
        reference_bottom = bands[0].bottom
        last = Channel(up + [pin.net for pin in reference_pins if pin.side == "up"], [])
        last.bottom = max(y, reference_bottom + reference.height)
        channels.append(last)
        ring_top = last.bottom + last.height + GUARD_CLEARANCE + RING_WIDTH

        # A spine for each net that leaves its channel or meets the core. The nets that meet the core
        # take the spines nearest to it, so that the RF, LO and node A links stay short, and GND's is next to it.
        sides = {}
        for channel in channels:
            for side, net in channel.nets:
                sides[net] = sides.get(net, 0) + 1
        meets_core = set(self.core["links"]) | set(self.node_a())
        leaving = [net for net, count in sides.items() if (count > 1 or net in meets_core) and net != ground]
        spined = sorted(leaving, key=lambda net: net in meets_core) + [ground]

        # horizontal, from the core leftwards: spines, ring, the switch from met3 to met4, bands (flush on the
        # core's side, where their replicas stand), reference
        spines, right = {}, self.core["box"].left - CORE_GAP
        for net in reversed(spined):
            width = SUPPLY_SPINE if net in (ground, data["SUPPLY"]) else SPINE
            spines[net] = (right - width, right)
            right -= width + SPINE_SPACE
        ring_right = right + SPINE_SPACE - BIAS_GAP
        switch = ring_right - RING_WIDTH - GUARD_CLEARANCE - TRACK_END
        bands_right = switch - TRACK_END - UNIT_GAP
        reference_left = bands_right - max(band.width for band in bands) - STRIP_GAP - reference.width
        ring_left = reference_left - GUARD_CLEARANCE - RING_WIDTH
        self.spines = spines

        for band in bands:
            self.place_band(band, bands_right - band.width, ring_right)
        drawing.put(reference.cell, reference_left, reference_bottom)
        self.record(data["REFERENCE"], reference, reference_left, reference_bottom)
        drawing.ring(ring_left, 0, ring_right, ring_top, PSDM)

        # stubs into each channel, and a track for each net and side, which a spined net carries on to met4
        placed_reference = [pin.moved(reference_left, reference_bottom) for pin in reference_pins]
        stubs = {}
        for index, channel in enumerate(channels):
            below = bands[index - 1].pins("up") if index > 0 else []
            above = bands[index].pins("down") if index < len(bands) else []
            if index == 0:
                above += [pin for pin in placed_reference if pin.side == "down"]
            if index == len(bands):
                below += [pin for pin in placed_reference if pin.side == "up"]
            for side, pins in (("up", below), ("down", above)):
                for pin in pins:
                    bottom, top = channel.track(side, pin.net)
                    self.stub(pin, half(bottom + top))
                    stubs.setdefault((index, side, pin.net), []).append(pin.x)
        for (index, side, net), xs in stubs.items():
            bottom, top = channels[index].track(side, net)
            centre = half(bottom + top)
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            if net in spines:
                right = switch + TRACK_END
                drawing.cut(VIA3, VIA3_SIZE, switch, centre)
                drawing.box(MET4, switch - TRACK_END, bottom, spines[net][1], top)
                drawing.cut(VIA3, VIA3_SIZE, half(sum(spines[net])), centre)
                self.extend(net, bottom, top)
            if right - left < TRACK_LENGTH:
                left = half(left + right) - TRACK_LENGTH // 2
                right = left + TRACK_LENGTH
            drawing.box(MET3, left, bottom, right, top)
            self.anchor(net, MET3, half(left + right), centre, 3)
        self.channels = channels
        self.band_list = bands

    def place_band(self, band, left, ring_right):
        drawing = self.drawing
        x = left
        for index, member in enumerate(band.members):
            member.x, member.y = x, band.bottom
            if member.name == TAP_NAME:
                member.height = band.height
                drawing.tap_strip(x, band.bottom, x + member.width, band.bottom + band.height, member.implant)
            else:
                drawing.put(member.device.cell, x, band.bottom)
                member.device.landings(drawing, x, band.bottom)
                self.record(member.name, member.device, x, band.bottom)
            if index + 1 < len(band.members):
                x += member.width + gap_between(member, band.members[index + 1])
        first, last = band.members[0], band.members[-1]
        if band.plate:
            for member in band.members:
                for metal in member.metal_of(band.plate):
                    drawing.doubled(metal.left, metal.bottom, metal.right, metal.top)
            box = band.box()
            drawing.plate(box.left, box.bottom, box.right, box.top)
        if band.kind == "p":
            drawing.box(NWELL, first.x - WELL_OVERLAP, band.bottom - WELL_OVERLAP,
                        last.x + last.width + WELL_OVERLAP, band.bottom + band.height + WELL_OVERLAP)
        if band.kind == "n":
            # the last tap strip reaches across to the ring, which it ties to GND
            drawing.box(MET1, last.x, band.bottom, ring_right, band.bottom + min(band.height, TIE_HEIGHT))

    def place_core(self):
        """The core stands at the height that brings its groups level with their replicas in the bands.

        Each group counts once, with the mean height of its replicas, and the core takes the median of
        the groups' offsets. With no replica the core's lowest diffusion lines up with the first band.
        """
        replicas = self.data["REPLICAS"]
        offsets = []
        self.group_centres = {}
        if replicas:
            summary = Path(self.data["CORE_GDS"]).with_suffix(".place.json")
            if not summary.is_file():
                raise SystemExit(f"{summary} is missing; place.py writes it with the core")
            for unit in json.loads(summary.read_text())["units"]:
                self.group_centres.setdefault(unit["group"], []).append(unit["centre_um"])
            for group in dict.fromkeys(replicas.values()):
                heights = [place[1] for name, copied in replicas.items() if copied == group
                           for place in self.places[name]]
                offsets.append(statistics.mean(heights) - statistics.mean(y for _, y in self.group_centres[group]))
        if offsets:
            self.core_y = snap(statistics.median(offsets) * 1000)
        else:
            first = next((band for band in self.band_list if band.kind in ("n", "p")), self.band_list[0])
            self.core_y = snap(first.bottom - self.core["diffusion_bottom"])
        self.drawing.put(self.core["cell"], 0, self.core_y)

    def straps(self):
        """Each supply plate joins the next band's of its net, and one band's plate crosses on met4 to the core.

        The crossing starts from the band nearest the core's own plate of its net and lands on the net's
        spine and, where it passes over that plate, on the plate too. The mirrors in the bands then sit
        on the same GND and VDD as the devices that they copy in the core.
        """
        drawing, core = self.drawing, self.core
        for lower, upper in zip(self.band_list, self.band_list[1:]):
            if lower.plate and lower.plate == upper.plate:
                left = max(lower.box().left, upper.box().left)
                right = min(lower.box().right, upper.box().right)
                drawing.box(MET4, left, lower.box().top, right, upper.box().bottom)

        edge = core["box"].left
        column = db.Region(db.Box(edge, self.core_y, edge + LANDING, self.core_y + core["box"].top))
        plated = [band for band in self.band_list if band.plate]
        self.crossings = {}
        for net in dict.fromkeys(band.plate for band in plated):
            area = core["areas"].get(net, db.Region()).moved(0, self.core_y) & column
            target = core["box"].moved(0, self.core_y) if area.is_empty() else area.bbox()

            def apart(band):
                # the gap to the core's plate, then the overlap with it, larger first
                box = band.box()
                gap = max(target.bottom - box.top, box.bottom - target.top, 0)
                return gap, max(box.bottom, target.bottom) - min(box.top, target.top)

            box = min((band for band in plated if band.plate == net), key=apart).box()
            spine = self.spines[net]
            landing = area & db.Region(db.Box(edge, box.bottom, edge + LANDING, box.top))
            right = spine[1] if landing.is_empty() else edge + LANDING
            drawing.box(MET4, box.left, box.bottom, right, box.top)
            drawing.via(VIA3, VIA3_SIZE, spine[0], box.bottom, spine[1], box.top)
            self.extend(net, box.bottom, box.top)
            for piece in landing.each():
                found = piece.bbox()
                drawing.via(VIA3, VIA3_SIZE, found.left, found.bottom, found.right, found.top)
            self.crossings[net] = db.Box(box.left, box.bottom, right, box.top)

    def links(self):
        """Met2 from the core's edge to the spines, met3 tabs onto its GND plate, met4 bridges onto node A's trunks."""
        data, drawing, core = self.data, self.drawing, self.core
        edge = core["box"].left
        label_x = edge - CORE_GAP // 2
        for net, (bottom, top) in core["links"].items():
            if net not in self.spines:
                continue
            spine = self.spines[net]
            bottom, top = self.core_y + bottom, self.core_y + top
            drawing.box(MET2, spine[0], bottom, edge + LINK_OVERLAP, top)
            drawing.via(VIA2, VIA2_SIZE, spine[0], bottom, spine[1], top)
            self.extend(net, bottom, top)
            self.anchor(net, MET2, label_x, half(bottom + top), 0)

        ground = data["GROUND"]
        spine = self.spines[ground]
        for piece in core["plates"].get(ground, []):
            bottom, top = self.core_y + piece.bottom + TAB_INSET, self.core_y + piece.top - TAB_INSET
            drawing.box(MET3, spine[0], bottom, edge + LINK_OVERLAP, top)
            self.extend(ground, bottom, top)
            self.anchor(ground, MET3, label_x, half(bottom + top), 0)

        # A bridge crosses the gap on met4, so it keeps out of the channels, whose tracks reach the spines on met4.
        taken = [(channel.bottom, channel.bottom + channel.height) for channel in self.channels]
        taken += [(crossing.bottom, crossing.top) for crossing in self.crossings.values()]
        for net in sorted(self.node_a()):
            if net not in self.spines:
                continue
            trunk = core["trunks"][net].moved(0, self.core_y)
            spine = self.spines[net]
            low, high = self.reach.get(net, (trunk.bottom, trunk.bottom))
            wanted = half(low + high)
            candidates = [y for y in range(snap(trunk.bottom + BRIDGE_PATCH), snap(trunk.top - BRIDGE_PATCH), 100)
                          if not overlaps(y - BRIDGE // 2, y + BRIDGE // 2, taken, BRIDGE_SPACE)]
            if not candidates:
                raise SystemExit(f"no room for the bridge of {net} outside the channels")
            y = min(candidates, key=lambda candidate: abs(candidate - wanted))
            taken.append((y - BRIDGE // 2, y + BRIDGE // 2))
            drawing.box(MET4, spine[0], y - BRIDGE // 2, trunk.right, y + BRIDGE // 2)
            drawing.cut(VIA3, VIA3_SIZE, half(sum(spine)), y)
            drawing.box(MET3, trunk.left, y - BRIDGE_PATCH // 2, trunk.right, y + BRIDGE_PATCH // 2)
            drawing.centred_cuts(VIA3, VIA3_SIZE, trunk.left + 250, y, trunk.right - 250, y)
            self.extend(net, y - BRIDGE // 2, y + BRIDGE // 2)
            self.anchor(net, MET4, label_x, y, 0)

    def loads(self):
        """The load strips in their order above the core, on the IF trunks below and the supply strap above."""
        data, drawing, core = self.data, self.drawing, self.core
        loads = data["LOADS"]
        order, dummy, ground = loads["order"], loads["dummy"], data["GROUND"]
        strips = [self.devices[name] for name in order]
        core_top = self.core_y + core["box"].top
        ring_bottom = core_top + CORE_TOP_SPACE
        strip_bottom = ring_bottom + RING_WIDTH + GUARD_CLEARANCE
        total = sum(strip.width for strip in strips) + LOAD_GAP * (len(strips) - 1)
        x = core["box"].center().x - half(total)
        placed = []
        for name, strip in zip(order, strips):
            drawing.put(strip.cell, x, strip_bottom)
            self.record(name, strip, x, strip_bottom)
            placed.append((name, strip, x))
            x += strip.width + LOAD_GAP
        left, right = placed[0][2], placed[-1][2] + placed[-1][1].width
        height = max(strip.height for strip in strips)
        for layer in STRIP_MARKERS:
            boxes = [strip.regions[layer].bbox().moved(at, strip_bottom) for _, strip, at in placed
                     if layer in strip.regions]
            if boxes:
                drawing.box(layer, min(box.left for box in boxes), min(box.bottom for box in boxes),
                            max(box.right for box in boxes), max(box.top for box in boxes))
        ring = (left - GUARD_CLEARANCE - RING_WIDTH, ring_bottom, right + GUARD_CLEARANCE + RING_WIDTH,
                strip_bottom + height + GUARD_CLEARANCE + RING_WIDTH)
        drawing.ring(*ring, PSDM)

        # each IF net's lower heads and its trunk on one met3 bar; the lower bar must stay clear of the other trunk
        signals, supply_heads = {}, []
        for index, (name, strip, at) in enumerate(placed):
            lower, upper = (head.moved(at, strip_bottom) for head in strip.heads)
            if name == dummy:
                side = ring[0] if index < len(placed) / 2 else ring[2]
                for head in (lower, upper):
                    drawing.box(MET1, min(side, head.left), head.bottom, max(side, head.right), head.top)
                continue
            resistor = data["RESISTORS"][name]
            signal = resistor["n"] if resistor["n"] in core["trunks"] else resistor["p"]
            signals.setdefault(signal, []).append(lower)
            supply_heads.append(upper)
        spans = {}
        for net, lowers in signals.items():
            trunk = core["trunks"][net]
            spans[net] = (min(min(head.center().x for head in lowers) - TRACK_END, trunk.left),
                          max(max(head.center().x for head in lowers) + TRACK_END, trunk.right))

        def clear(lower, upper):
            trunk = core["trunks"][upper]
            return spans[lower][1] + MET3_SPACE <= trunk.left or spans[lower][0] - MET3_SPACE >= trunk.right

        nets = list(signals)
        if len(nets) != 2:
            raise SystemExit(f"the loads carry {len(nets)} IF nets, not two")
        if not clear(*nets):
            nets.reverse()
            if not clear(*nets):
                raise SystemExit(f"the IF bars of {nets} cannot pass each other's trunks")
        bottom = ring_bottom
        for net in nets:
            trunk = core["trunks"][net]
            top = bottom + BAR
            centre = half(bottom + top)
            drawing.box(MET3, trunk.left, core_top - LINK_OVERLAP, trunk.right, top)
            drawing.box(MET3, spans[net][0], bottom, spans[net][1], top)
            self.anchor(net, MET3, trunk.center().x, centre, 1)
            # each head drops a stub as wide as itself, because the quad current flows through it
            for head in signals[net]:
                drawing.box(MET2, head.left, bottom, head.right, head.top)
                drawing.via(VIA1, VIA1_SIZE, head.left, head.bottom, head.right, head.top)
                drawing.via(VIA2, VIA2_SIZE, max(head.left, spans[net][0]), bottom, min(head.right, spans[net][1]), top)
            bottom = top + BAR_SPACE

        # the other upper heads on the supply strap
        strap = db.Box(min(head.left for head in supply_heads), min(head.bottom for head in supply_heads),
                       max(head.right for head in supply_heads), max(head.top for head in supply_heads))
        drawing.box(MET1, strap.left, strap.bottom, strap.right, strap.top)
        drawing.box(MET2, strap.left, strap.bottom, strap.right, strap.top)
        for head in supply_heads:
            drawing.via(VIA1, VIA1_SIZE, head.left, head.bottom, head.right, head.top)
        self.anchor(loads["supply"], MET2, strap.center().x, strap.center().y, 1)

        # the ring's GND on a met2 strap from the GND spine
        spine = self.spines[ground]
        middle = half(ring[1] + ring[3])
        drawing.box(MET2, spine[0], middle - STRAP // 2, ring[0] + RING_WIDTH, middle + STRAP // 2)
        drawing.via(VIA1, VIA1_SIZE, ring[0], middle - STRAP // 2, ring[0] + RING_WIDTH, middle + STRAP // 2)
        drawing.via(VIA2, VIA2_SIZE, spine[0], middle - STRAP // 2, spine[1], middle + STRAP // 2)
        self.extend(ground, middle - STRAP // 2, middle + STRAP // 2)

    def spines_drawn(self):
        for net, (left, right) in self.spines.items():
            if net not in self.reach:
                raise SystemExit(f"the spine of {net} connects nothing")
            bottom, top = self.reach[net]
            self.drawing.box(MET3, left, bottom - VIA_INSET, right, top + VIA_INSET)
            self.anchor(net, MET3, half(left + right), half(bottom + top), 2)

    def labels(self):
        missing = [net for net in self.data["PORTS"] if net not in self.anchors]
        if missing:
            raise SystemExit(f"ports without a label: {missing}")
        for net in self.data["PORTS"]:
            _, layer, x, y = self.anchors[net]
            self.drawing.label(layer, net, x, y)

    def summary(self):
        box = self.drawing.top.dbbox()
        core = self.core["box"].moved(0, self.core_y)
        return {"cell": self.data["CELL"], "size_um": [round(box.width(), 3), round(box.height(), 3)],
                "core_um": [round(value / 1000, 3) for value in (core.left, core.bottom, core.right, core.top)],
                "places_um": self.places,
                "bands": [[member.name for member in band.members] for band in self.band_list],
                "loads": self.data["LOADS"]["order"], "spines": list(self.spines),
                "crossings_um": {net: microns(box) for net, box in self.crossings.items()},
                "replicas_um": self.replica_offsets()}

    def replica_offsets(self):
        # where each replica stands from the centre of the group it copies
        offsets = {}
        for name, group in self.data["REPLICAS"].items():
            units = self.group_centres[group]
            x = statistics.mean(x for x, _ in units)
            y = statistics.mean(y for _, y in units) + self.core_y / 1000
            offsets[name] = [[round(place[0] - x, 3), round(place[1] - y, 3)] for place in self.places[name]]
        return offsets


def main(data):
    block = Block(data)
    block.bias()
    block.place_core()
    block.straps()
    block.links()
    block.loads()
    block.spines_drawn()
    block.labels()
    output = Path(data["OUTPUT"])
    block.drawing.write(output)
    output.with_suffix(".place.json").write_text(json.dumps(block.summary(), indent=1) + "\n")
