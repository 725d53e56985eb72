import pprint

from ..cells import CORE, DIFFERENTIAL
from .magic import DEVICE_FOLDER, dummy_name

# the IF loads sit above the core, so the IF trunks run up to the top edge
EXITS = {"IFP": "top", "IFN": "top"}


def row_orders(sizes):
    return {group: [list(row) for row in plan.rows] for group, plan in sizes.placement.items()}


def facing(sizes):
    """Which way the gate contacts of each row face: two rows share a channel, a lone row faces outwards."""
    groups = list(sizes.placement)
    sides = {}
    for index, group in enumerate(groups):
        if len(sizes.placement[group].rows) == 2:
            sides[group] = ["up", "down"]
        else:
            sides[group] = ["down" if index < (len(groups) - 1) / 2 else "up"]
    return sides


def dummy_terminals(sizes):
    return {group: dict.fromkeys("dgsb", plan.rail) for group, plan in sizes.placement.items()}


def nested_order(nets):
    """Differential pairs nested around the single nets."""
    pairs = [pair for pair in DIFFERENTIAL if pair[0] in nets and pair[1] in nets]
    paired = {net for pair in pairs for net in pair}
    singles = sorted(net for net in nets if net not in paired)
    return [pair[0] for pair in pairs] + singles + [pair[1] for pair in reversed(pairs)]


def shielded_order(rail, drains, sources, row_index):
    """Nets of a row's tracks from the gate side outwards.

    The gate tracks carry the RF and the LO, so the track next to them is the rail or, in a row
    without one, the drains, whose IF nets are held by the load capacitance. Both rows of a group
    put the same N net beside the gates, so that the two gate nets couple into it alike, and the
    sources, furthest out, swap between the rows.
    """
    def pair_order(nets, flipped):
        ordered = [net for pair in DIFFERENTIAL for net in (pair[1], pair[0]) if net in nets]
        return ordered[::-1] if flipped else ordered

    near = [rail] if rail in drains | sources else []
    drains, sources = drains - {rail}, sources - {rail}
    return near + pair_order(drains, False) + pair_order(sources - drains, row_index % 2 == 0)


def track_orders(sizes):
    """Nets of the source and drain tracks over each row, bottom to top."""
    transistors = sizes.devices_of(CORE)
    sides = facing(sizes)
    tracks = {}
    for group, plan in sizes.placement.items():
        tracks[group] = []
        for row_index, row in enumerate(plan.rows):
            sources = {transistors[name].s for name in row}
            drains = {transistors[name].d for name in row}
            outwards = shielded_order(plan.rail, drains, sources, row_index)
            tracks[group].append(outwards[::-1] if sides[group][row_index] == "up" else outwards)
    return tracks


def gate_orders(sizes):
    transistors = sizes.devices_of(CORE)
    return {group: nested_order({transistors[name].g for row in plan.rows for name in row})
            for group, plan in sizes.placement.items()}


def trunk_nets(sizes):
    """Differential nets of the source and drain tracks, which run vertically in met3 and carry their labels."""
    nets = {net for rows in track_orders(sizes).values() for row in rows for net in row}
    return [pair for pair in DIFFERENTIAL if pair[0] in nets or pair[1] in nets]


def layout_data(sizes):
    transistors = sizes.devices_of(CORE)
    devices = {name: {key: getattr(device, key) for key in ("group", "model", "d", "g", "s", "b")}
               for name, device in transistors.items()}
    wells = {group: "n" if any(transistors[name].model.startswith("pfet") for row in plan.rows for name in row)
             else "p" for group, plan in sizes.placement.items()}
    return {
        "CELL": CORE,
        "ROWS": row_orders(sizes),
        "FACING": facing(sizes),
        "RAILS": {group: plan.rail for group, plan in sizes.placement.items()},
        "WELLS": wells,
        "DUMMY_UNITS": {group: dummy_name(group) for group in sizes.placement},
        "DUMMIES": dummy_terminals(sizes),
        "DEVICES": devices,
        "TRACKS": track_orders(sizes),
        "GATE_TRACKS": gate_orders(sizes),
        "TRUNKS": trunk_nets(sizes),
        "N_SIDE": [pair[1] for pair in DIFFERENTIAL],
        "EXITS": EXITS,
        "PORTS": list(sizes.ports[CORE]),
    }


def literal(name, value):
    return f"{name} = {pprint.pformat(value, width=110, sort_dicts=False)}\n"


def place_py(sizes, note):
    head = [f"# {note}", "import json", "from pathlib import Path", "", "import klayout.db as db", "",
            f'DEVICE_FOLDER = Path("{DEVICE_FOLDER}")', f'OUTPUT = Path("build/gds/{CORE}.gds")', "", ""]
    data = "".join(literal(name, value) for name, value in layout_data(sizes).items())
    return "\n".join(head) + data + BODY


BODY = r'''
# layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules and pitches in nm
GRID = 5
UNIT_GAP = 700
RING_WIDTH = 410
RING_CLEARANCE = 450
CONTACT, CONTACT_PITCH, CONTACT_ENCLOSURE = 170, 500, 120
IMPLANT_OVERLAP = 125
WELL_OVERLAP = 400
WELL_CLEARANCE = 1000
EDGE = 500
TRACK_SPACE = 500
# Signal tracks stay narrow, because node A's tracks cross every stripe of their row and its capacitance costs gain.
TRACK_MAX = 500
# A rail track stays at 3 um or less, so the wide-metal spacing rules never apply to it.
RAIL_MAX = 3000
GATE_TRACK, GATE_SPACE, GATE_MARGIN = 700, 400, 100
# Risers from a lower unit's pads up to the gate block stay narrow, so no met1 there is 3 um wide both ways.
RISER_MAX = 1000
CHANNEL_SPACE = 300
VIA1_SIZE, VIA1_PITCH, VIA1_ENCLOSURE = 150, 320, 85
VIA2_SIZE, VIA2_PITCH, VIA2_ENCLOSURE = 200, 400, 100
VIA2_COLUMN_PITCH = 600
TRUNK_WIDTH, TRUNK_FIRST, TRUNK_PITCH = 1400, 1000, 2400
LABEL_INSET = 300
MET2_SPACE = 300
# The supply plates are wider than 3 um, so met3 keeps the wide-metal spacing from every other net.
MET3_SPACE = 400
MET3_WIDTH = 300
STRAP_SPACE, STRAP_HEIGHT = 300, 2800


def snap(value):
    return int(round(value / GRID)) * GRID


def half(value):
    return snap(value / 2)


class Unit:
    # One generated device, moved so that its diffusion starts at the origin

    def __init__(self, layout, name):
        path = DEVICE_FOLDER / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing; Magic writes it with the devices script")
        source = db.Layout()
        source.read(str(path))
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
        if DIFF not in regions or MET1 not in regions:
            raise SystemExit(f"{path} holds no transistor")
        diffusion = regions[DIFF].bbox()
        self.cell = layout.create_cell(f"{CELL}_{name}")
        for key, region in regions.items():
            self.cell.shapes(layout.layer(*key)).insert(region.moved(-diffusion.left, -diffusion.bottom))
        self.width = diffusion.width()
        self.height = diffusion.height()
        self.box = self.cell.bbox()

        metal = regions[MET1].moved(-diffusion.left, -diffusion.bottom).merged()
        boxes = [polygon.bbox() for polygon in metal.each()]
        self.stripes = sorted((box for box in boxes if box.bottom < self.height and box.top > 0), key=lambda box: box.left)
        self.pads = sorted((box for box in boxes if box.bottom >= self.height), key=lambda box: box.left)
        self.pad_left = min(box.left for box in self.pads)
        self.pad_right = max(box.right for box in self.pads)
        self.pad_low = min(box.bottom for box in self.pads) - self.height
        self.pad_high = max(box.top for box in self.pads) - self.height
        self.reach_up = self.box.top - self.height
        self.reach_down = -self.box.bottom
        self.reach_side = max(-self.box.left, self.box.right - self.width)


class Slot:
    # A unit placed in a row; a flipped one has its gate pads below the diffusion

    def __init__(self, unit, name, row, column, x, y, flip):
        self.unit, self.name, self.row, self.column = unit, name, row, column
        self.x, self.y, self.flip = x, y, flip
        self.trans = db.Trans(db.Trans.M0, x, y + unit.height) if flip else db.Trans(x, y)

    def stripes(self):
        return [(self.x + box.left, self.x + box.right) for box in self.unit.stripes]

    def pad_edge(self):
        # the y of the pads' edge next to the diffusion, and the direction away from the diffusion
        if self.flip:
            return self.y - self.unit.pad_low, -1
        return self.y + self.unit.height + self.unit.pad_low, 1

    def pads(self):
        return [box.transformed(self.trans) for box in self.unit.pads]

    def centre(self):
        # the diffusion's centre, which is what the matching of a group depends on
        return [round((self.x + self.unit.width / 2) / 1000, 4), round((self.y + self.unit.height / 2) / 1000, 4)]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def cuts(self, layer, size, pitch, left, bottom, right, top, column_pitch=None):
        # as many cuts as the box holds, centred in it
        column_pitch = column_pitch or pitch
        columns = max(1, (right - left - size) // column_pitch + 1)
        rows = max(1, (top - bottom - size) // pitch + 1)
        x0 = half(left + right - (columns - 1) * column_pitch - size)
        y0 = half(bottom + top - (rows - 1) * pitch - size)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * column_pitch, y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, left, bottom, right, top):
        self.cuts(VIA1, VIA1_SIZE, VIA1_PITCH, left + VIA1_ENCLOSURE, bottom + VIA1_ENCLOSURE,
                  right - VIA1_ENCLOSURE, top - VIA1_ENCLOSURE)

    def via2(self, left, bottom, right, top, column_pitch=VIA2_PITCH):
        self.cuts(VIA2, VIA2_SIZE, VIA2_PITCH, left + VIA2_ENCLOSURE, bottom + VIA2_ENCLOSURE,
                  right - VIA2_ENCLOSURE, top - VIA2_ENCLOSURE, column_pitch)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def fill(self, layer, region):
        self.top.shapes(self.layout.layer(*layer)).insert(region)

    def ring(self, left, bottom, right, top, implant):
        width = RING_WIDTH
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top), (right - width, bottom, right, top)]
        for side in sides:
            for layer in (TAP, LI, MET1):
                self.box(layer, *side)
            self.box(implant, side[0] - IMPLANT_OVERLAP, side[1] - IMPLANT_OVERLAP,
                     side[2] + IMPLANT_OVERLAP, side[3] + IMPLANT_OVERLAP)

        # contacts stay off the corners, where the sides overlap
        inset, margin = width + 200, CONTACT_ENCLOSURE
        for layer in (LICON, MCON):
            self.cuts(layer, CONTACT, CONTACT_PITCH, left + inset, bottom + margin, right - inset, bottom + width - margin)
            self.cuts(layer, CONTACT, CONTACT_PITCH, left + inset, top - width + margin, right - inset, top - margin)
            self.cuts(layer, CONTACT, CONTACT_PITCH, left + margin, bottom + inset, left + width - margin, top - inset)
            self.cuts(layer, CONTACT, CONTACT_PITCH, right - width + margin, bottom + inset, right - margin, top - inset)


def gate_net(slot, group):
    return RAILS[group] if slot.name == "dummy" else DEVICES[slot.name]["g"]


def stripe_net(slot, group, index):
    if slot.name == "dummy":
        return RAILS[group]
    device = DEVICES[slot.name]

    # A source on GND takes the inner stripes, which serve two fingers each. Magic's resistance
    # extraction gives a pair finger on a unit's edge stripe about 90 ohm more than the others,
    # which as source resistance starves the pair by 5 %. The bleeders' edge stripes extract
    # like their inner ones, so they keep their drains inside, off node A. The quad keeps its
    # sources on the edge stripes, although node A then has more junction there. With its drains
    # on the edges instead, the core's offset at tt rose from 0.001 to 0.11 mV and its LO tone at
    # the IF 2.5 times.
    if device["s"] == "GND":
        return device["s"] if index % 2 else device["d"]
    return device["d"] if index % 2 else device["s"]


def track_spans(nets, rail, bottom, height):
    # the rail gets a double share of the row's height, since it carries both sides' current
    shares = [2 if net == rail else 1 for net in nets]

    # A low row closes its gaps down to the met2 spacing before its tracks get too narrow for a via2.
    space, narrowest = TRACK_SPACE, VIA2_SIZE + 2 * VIA2_ENCLOSURE
    if (height - len(nets) * space) / sum(shares) < narrowest:
        space = max(MET2_SPACE, (height - narrowest * sum(shares)) // len(nets))
    share = (height - len(nets) * space) / sum(shares)
    widths = [snap(min(RAIL_MAX if net == rail else TRACK_MAX, share * weight)) for net, weight in zip(nets, shares)]
    gap = (height - sum(widths)) / len(nets)
    spans, y = [], bottom + gap / 2
    for width in widths:
        spans.append((snap(y), snap(y) + width))
        y += width + gap
    return spans


def row_reach(units, flip):
    # furthest reach from the row's centre line over all its units, on the gate side and on the far side
    reach = {"pad": 0, "pad_far": 0, "gate_side": 0, "back_side": 0}
    for unit in units:
        below = half(unit.height)
        gate, back = (below, unit.height - below) if flip else (unit.height - below, below)
        reach["pad"] = max(reach["pad"], gate + unit.pad_low)
        reach["pad_far"] = max(reach["pad_far"], gate + unit.pad_high)
        reach["gate_side"] = max(reach["gate_side"], gate + unit.reach_up)
        reach["back_side"] = max(reach["back_side"], back + unit.reach_down)
    return reach


def group_frame(reaches, sides, gate_count):
    # row centre lines and gate block measured from the bottom of the group's contents, and the contents' height
    tracks = gate_count * GATE_TRACK + (gate_count - 1) * GATE_SPACE + 2 * GATE_MARGIN
    if len(sides) == 2:
        lower, upper = reaches
        pitch = max(lower["pad"] + upper["pad"] + tracks, lower["gate_side"] + upper["gate_side"] + CHANNEL_SPACE)
        centres = [lower["back_side"], lower["back_side"] + pitch]
        return centres, (centres[0] + lower["pad"], centres[1] - upper["pad"]), centres[1] + upper["back_side"]
    reach = reaches[0]
    block = max(tracks, reach["pad_far"] - reach["pad"])
    gates = max(reach["gate_side"], reach["pad"] + block)
    if sides[0] == "down":
        return [gates], (gates - reach["pad"] - block, gates - reach["pad"]), gates + reach["back_side"]
    centre = reach["back_side"]
    return [centre], (centre + reach["pad"], centre + reach["pad"] + block), centre + gates


def row_units(units, group):
    return [[units[DUMMY_UNITS[group] if name == "dummy" else name] for name in ["dummy"] + list(row) + ["dummy"]]
            for row in ROWS[group]]


def column_widths(rows):
    # the two rows of a group share their columns, so that the gates meeting across the channel line up
    return [max(unit.width for unit in column) for column in zip(*rows)]


def place_rows(drawing, group, rows, centres):
    widths = column_widths(rows)
    total = sum(widths) + UNIT_GAP * (len(widths) - 1)
    placed = []
    for row_index, (row, centre) in enumerate(zip(rows, centres)):
        names = ["dummy"] + list(ROWS[group][row_index]) + ["dummy"]
        flip = FACING[group][row_index] == "down"
        x = -half(total)
        slots = []
        for column, (name, unit, width) in enumerate(zip(names, row, widths)):
            left, bottom = x + half(width - unit.width), centre - half(unit.height)
            slot = Slot(unit, name, row_index, column - 1, left, bottom, flip)
            drawing.top.insert(db.CellInstArray(unit.cell.cell_index(), slot.trans))
            slots.append(slot)
            x += width + UNIT_GAP
        placed.append(slots)
    return placed


def draw_gates(drawing, group, placed, block):
    # met1 over the pads of each column across the gate block, crossed by the gate tracks in met2
    nets = GATE_TRACKS[group]
    bottom, top = block
    used = len(nets) * GATE_TRACK + (len(nets) - 1) * GATE_SPACE
    first = bottom + half(top - bottom - used)
    tracks = {net: (first + index * (GATE_TRACK + GATE_SPACE), first + index * (GATE_TRACK + GATE_SPACE) + GATE_TRACK)
              for index, net in enumerate(nets)}

    # The units that meet across a channel get one block and one via array, because two arrays
    # centred on pad spans of different widths would sit half a pitch apart.
    for column in zip(*placed):
        net = gate_net(column[0], group)
        left = min(slot.x + slot.unit.pad_left for slot in column)
        right = max(slot.x + slot.unit.pad_right for slot in column)
        drawing.box(MET1, left, bottom, right, top)
        if net in tracks:
            drawing.via1(left, tracks[net][0], right, tracks[net][1])

        # a unit lower than the row's tallest reaches the block with a riser from each pad
        for slot in column:
            edge, away = slot.pad_edge()
            near = bottom if away > 0 else top
            if edge == near:
                continue
            for pad in slot.pads():
                width = min(pad.width(), RISER_MAX)
                riser_left = pad.center().x - half(width)
                drawing.box(MET1, riser_left, min(edge, near), riser_left + width, max(edge, near))
    return tracks


def draw_dummy_ties(drawing, placed, ring):
    # a dummy's stripes, gate and the ring become one piece of met1
    for slots in placed:
        for slot in (slots[0], slots[-1]):
            stripes = slot.stripes()
            edge, away = slot.pad_edge()
            far = slot.y if away > 0 else slot.y + slot.unit.height
            drawing.box(MET1, stripes[0][0], min(edge, far), stripes[-1][1], max(edge, far))
            if slot is slots[0]:
                drawing.box(MET1, ring[0], slot.y, stripes[0][1], slot.y + slot.unit.height)
            else:
                drawing.box(MET1, stripes[-1][0], slot.y, ring[2], slot.y + slot.unit.height)


def draw_tracks(drawing, group, placed, ring):
    # source and drain tracks in met2 over the rows, with a via column on each stripe of the track's net
    by_row = []
    rail = RAILS[group]
    for row_index, slots in enumerate(placed):
        nets = TRACKS[group][row_index]
        left, right = slots[0].x, slots[-1].x + slots[-1].unit.width

        # Tracks stay within the height that every unit of the row covers, so that each via patch lands on its stripe.
        low = max(slot.y for slot in slots)
        high = min(slot.y + slot.unit.height for slot in slots)
        row_spans = track_spans(nets, rail, low, high - low)
        if min(top - bottom for bottom, top in row_spans) < VIA2_SIZE + 2 * VIA2_ENCLOSURE:
            raise SystemExit(f"{group}: row {row_index} is common to all its units over {high - low} nm, "
                             f"too little for {len(nets)} tracks")

        by_row.append(dict(zip(nets, row_spans)))
        for net, (bottom, top) in zip(nets, row_spans):
            if net == rail:
                drawing.box(MET2, ring[0], bottom, ring[2], top)
                drawing.via1(ring[0], bottom, ring[0] + RING_WIDTH, top)
                drawing.via1(ring[2] - RING_WIDTH, bottom, ring[2], top)
            else:
                drawing.box(MET2, left, bottom, right, top)
            rows = (top - bottom - 2 * VIA1_ENCLOSURE - VIA1_SIZE) // VIA1_PITCH + 1
            span = (rows - 1) * VIA1_PITCH + VIA1_SIZE + 2 * VIA1_ENCLOSURE
            patch_bottom = half(bottom + top - span)
            for slot in slots:
                for index, (stripe_left, stripe_right) in enumerate(slot.stripes()):
                    if stripe_net(slot, group, index) == net:
                        centre = half(stripe_left + stripe_right)
                        patch = (centre - half(VIA1_SIZE) - VIA1_ENCLOSURE, patch_bottom,
                                 centre + half(VIA1_SIZE) + VIA1_ENCLOSURE, patch_bottom + span)
                        drawing.box(MET1, *patch)
                        drawing.via1(*patch)
    return by_row


def draw_group(drawing, units, group, ring_bottom):
    # each unit is centred on its row's centre line, so a device keeps its centroid in y whatever its units' widths
    rows = row_units(units, group)
    reaches = [row_reach(row, side == "down") for row, side in zip(rows, FACING[group])]
    centres, block, height = group_frame(reaches, FACING[group], len(GATE_TRACKS[group]))
    base = ring_bottom + RING_WIDTH + RING_CLEARANCE
    centres = [base + centre for centre in centres]
    block = (base + block[0], base + block[1])
    ring_top = base + height + RING_CLEARANCE + RING_WIDTH

    placed = place_rows(drawing, group, rows, centres)
    widest = max(slot.x + slot.unit.width for slots in placed for slot in slots)
    reach_side = max(unit.reach_side for row in rows for unit in row)
    ring_half = widest + reach_side + RING_CLEARANCE + RING_WIDTH
    ring = (-ring_half, ring_bottom, ring_half, ring_top)

    gate_tracks = draw_gates(drawing, group, placed, block)
    draw_dummy_ties(drawing, placed, ring)
    row_tracks = draw_tracks(drawing, group, placed, ring)
    tracks = {}
    for row in row_tracks:
        for net, span in row.items():
            tracks.setdefault(net, []).append(span)

    # tap ring, and the n-well of a PMOS group
    drawing.ring(*ring, NSDM if WELLS[group] == "n" else PSDM)
    outline = ring
    if WELLS[group] == "n":
        outline = (ring[0] - WELL_OVERLAP, ring[1] - WELL_OVERLAP, ring[2] + WELL_OVERLAP, ring[3] + WELL_OVERLAP)
        drawing.box(NWELL, *outline)
    return {"slots": placed, "ring": ring, "outline": outline, "tracks": tracks, "row_tracks": row_tracks,
            "gate_tracks": gate_tracks}


def draw_trunks(drawing, groups, top_edge):
    # met3 trunks, P left and N right of the centre line, equal in length
    drawn = db.Region()
    for index, pair in enumerate(TRUNKS):
        centre = TRUNK_FIRST + index * TRUNK_PITCH
        both = [span for entry in groups.values() for net in pair for span in entry["tracks"].get(net, [])]
        low, high = min(span[0] for span in both), max(span[1] for span in both)
        for sign, net in zip((-1, 1), pair):
            exit_top = EXITS.get(net) == "top"
            left, right = sign * centre - half(TRUNK_WIDTH), sign * centre + half(TRUNK_WIDTH)
            drawing.box(MET3, left, low, right, top_edge if exit_top else high)
            drawn.insert(db.Box(snap(left), snap(low), snap(right), snap(top_edge if exit_top else high)))
            for bottom, top in (span for entry in groups.values() for span in entry["tracks"].get(net, [])):
                drawing.via2(left, bottom, right, top)
            drawing.label(MET3, net, sign * centre, top_edge - LABEL_INSET if exit_top else low + LABEL_INSET)
    return drawn.merged()


def rectangles(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def supply_covers(groups, trunks, edge, bottom_edge, top_edge):
    # met3 of each rail: a plate across every row that carries the rail's current, a column over each other ring side
    # trunks with their spacing, and the narrow gaps between them closed
    keepout = trunks.sized(MET3_SPACE).sized(MET3_SPACE).sized(-MET3_SPACE)
    covers = {}
    names = list(groups)
    for group, entry in groups.items():
        ring, rail = entry["ring"], RAILS[group]
        bottom = bottom_edge if group == names[0] else ring[1]
        top = top_edge if group == names[-1] else ring[3]
        if rail in entry["tracks"]:
            cover = db.Region(db.Box(-edge, bottom, edge, top))
        else:
            cover = db.Region()
            for centre in (ring[0] + half(RING_WIDTH), ring[2] - half(RING_WIDTH)):
                cover.insert(db.Box(centre - half(TRUNK_WIDTH), bottom, centre + half(TRUNK_WIDTH), top))
        covers.setdefault(rail, db.Region()).insert(cover)

    # slivers left between the trunks would break the width rule
    for rail, cover in covers.items():
        covers[rail] = (cover.merged() - keepout).sized(-half(MET3_WIDTH)).sized(half(MET3_WIDTH))
    rails = list(covers)
    for index, rail in enumerate(rails):
        for other in rails[index + 1:]:
            if not (covers[rail].sized(MET3_SPACE) & covers[other]).is_empty():
                raise SystemExit(f"the {rail} and {other} plates meet")
    return covers, keepout


def draw_supplies(drawing, groups, trunks, edge, top_edge):
    names = list(groups)
    bottom_edge = groups[names[0]]["ring"][1]
    covers, keepout = supply_covers(groups, trunks, edge, bottom_edge, top_edge)
    signals = drawing.region(MET2).sized(MET2_SPACE)
    rail_met2 = {rail: db.Region() for rail in covers}

    # via stacks wherever a ring side is free of other met2
    for group, entry in groups.items():
        ring, rail = entry["ring"], RAILS[group]
        outer = db.Box(*ring)
        sides = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
        for box in rectangles(sides - signals):
            if min(box.width(), box.height()) >= VIA1_SIZE + 2 * VIA1_ENCLOSURE:
                drawing.box(MET2, box.left, box.bottom, box.right, box.top)
                drawing.via1(box.left, box.bottom, box.right, box.top)
                rail_met2[rail].insert(box)
        for bottom, top in entry["tracks"].get(rail, []):
            rail_met2[rail].insert(db.Box(ring[0], bottom, ring[2], top))

    # The lower supply is labelled on the band of its plate below the trunks. The trunks leave
    # through the top edge, so the upper supply gets a met2 strap above its gate tracks instead.
    low_rail, high_rail = RAILS[names[0]], RAILS[names[-1]]
    lowest = min(slot.y for slots in groups[names[0]]["slots"] for slot in slots)
    band = db.Box(-edge, bottom_edge, edge, min(keepout.bbox().bottom, lowest))
    strap = db.Box(-edge, top_edge - STRAP_HEIGHT, edge, top_edge)
    drawing.label(MET3, low_rail, 0, band.center().y)
    drawing.box(MET2, strap.left, strap.bottom, strap.right, strap.top)
    rail_met2[high_rail].insert(strap)
    drawing.label(MET2, high_rail, 0, strap.center().y)

    # Magic lumps a via array into one contact at its centre, so the vias onto a plate go in
    # separate columns and the extracted plate reaches the met2 below all along its length.
    for rail, cover in covers.items():
        drawing.fill(MET3, cover)
        for box in rectangles(rail_met2[rail].merged() & cover):
            if min(box.width(), box.height()) >= VIA2_SIZE + 2 * VIA2_ENCLOSURE:
                drawing.via2(box.left, box.bottom, box.right, box.top, VIA2_COLUMN_PITCH)
    return {low_rail: {"layer": "met3", "box_um": microns(band)}, high_rail: {"layer": "met2", "box_um": microns(strap)}}


def microns(box):
    return [round(value / 1000, 3) for value in (box.left, box.bottom, box.right, box.top)]


def span_microns(spans):
    return {net: [round(bottom / 1000, 3), round(top / 1000, 3)] for net, (bottom, top) in spans.items()}


def write_placement(groups, size, supplies):
    units = []
    for group, entry in groups.items():
        for slots in entry["slots"]:
            for slot in slots:
                record = {"device": slot.name, "group": group, "row": slot.row, "column": slot.column,
                          "centre_um": slot.centre(), "diffusion_um": [slot.unit.width / 1000, slot.unit.height / 1000],
                          "flipped": slot.flip}
                if slot.name == "dummy":
                    record["nets"] = DUMMIES[group]
                units.append(record)
    tracks = {group: {"rows": [span_microns(row) for row in entry["row_tracks"]],
                      "gates": span_microns(entry["gate_tracks"])} for group, entry in groups.items()}
    summary = {"cell": CELL, "size_um": size, "units": units, "tracks_um": tracks, "supplies": supplies}
    OUTPUT.with_suffix(".place.json").write_text(json.dumps(summary, indent=1) + "\n")


def main():
    drawing = Drawing()
    units = {}
    for group, rows in ROWS.items():
        for name in [DUMMY_UNITS[group]] + [name for row in rows for name in row]:
            if name not in units:
                units[name] = Unit(drawing.layout, name)

    # groups from bottom to top; rings of one well type abut, an n-well keeps its distance
    groups = {}
    bottom, previous = 0, None
    for group in ROWS:
        if previous is not None and WELLS[group] != WELLS[previous]:
            bottom += WELL_CLEARANCE + WELL_OVERLAP
        groups[group] = draw_group(drawing, units, group, bottom)
        bottom, previous = groups[group]["ring"][3], group

    # the top edge leaves room for the upper supply strap above the last gate tracks
    outlines = [entry["outline"] for entry in groups.values()]
    edge = max(max(-outline[0], outline[2]) for outline in outlines) + EDGE
    last = list(groups.values())[-1]
    rows = list(last["gate_tracks"].values()) + [span for spans in last["tracks"].values() for span in spans]
    top_edge = max(max(outline[3] for outline in outlines) + EDGE,
                   max(top for bottom, top in rows) + STRAP_SPACE + STRAP_HEIGHT)

    # gate tracks run out to both edges; N ports are labelled on the right
    for entry in groups.values():
        for net, (bottom, top) in entry["gate_tracks"].items():
            drawing.box(MET2, -edge, bottom, edge, top)
            x = edge - LABEL_INSET if net in N_SIDE else -edge + LABEL_INSET
            drawing.label(MET2, net, x, half(bottom + top))

    trunks = draw_trunks(drawing, groups, top_edge)
    supplies = draw_supplies(drawing, groups, trunks, edge, top_edge)

    labels = {shape.text.string for layer in LABEL.values()
              for shape in drawing.top.shapes(drawing.layout.layer(*layer)).each(db.Shapes.STexts)}
    missing = set(PORTS) - labels
    if missing:
        raise SystemExit(f"ports without a label: {sorted(missing)}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(OUTPUT), options)
    box = drawing.top.dbbox()
    write_placement(groups, [round(box.width(), 3), round(box.height(), 3)], supplies)


if __name__ == "__main__":
    main()
'''
