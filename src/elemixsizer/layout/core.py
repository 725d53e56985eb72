"""Placement and wiring of the core from the data that place.py carries.

Every group is a block of rows inside a tap ring, stacked from the bottom in the order of
the placement. The two rows of a group face a shared channel of gate tracks, and every row carries
met2 tracks for its sources and drains, whose differential nets rise into met3 trunks beside the
centre line. The supplies end on met3 plates and a met2 strap, which carry the rail labels.
"""
import json

import klayout.db as db

from .geometry import Drawing, Slot, Unit, microns, rectangles
from .rules import *  # noqa: F403


def gate_net(data, slot, group):
    return data["RAILS"][group] if slot.name == DUMMY else data["DEVICES"][slot.name]["g"]


def stripe_net(data, slot, group, index):
    if slot.name == DUMMY:
        return data["RAILS"][group]
    device = data["DEVICES"][slot.name]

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


def row_units(data, units, group):
    dummy = data["DUMMY_UNITS"][group]
    return [[units[dummy if name == DUMMY else name] for name in with_dummies(row)] for row in data["ROWS"][group]]


def place_rows(data, drawing, group, rows, centres):
    widths = column_widths([[unit.width for unit in row] for row in rows])
    placed = []
    for row_index, (row, centre) in enumerate(zip(rows, centres)):
        names = with_dummies(data["ROWS"][group][row_index])
        flip = data["FACING"][group][row_index] == "down"
        lefts = row_lefts(widths, [unit.width for unit in row])
        slots = []
        for column, (name, unit, left) in enumerate(zip(names, row, lefts)):
            slot = Slot(unit, name, row_index, column - 1, left, centre - half(unit.height), flip)
            drawing.place(unit.cell, slot.trans)
            slots.append(slot)
        placed.append(slots)
    return placed


def draw_gates(data, drawing, group, placed, block):
    # met1 over the pads of each column across the gate block, crossed by the gate tracks in met2
    nets = data["GATE_TRACKS"][group]
    bottom, top = block
    used = len(nets) * GATE_TRACK + (len(nets) - 1) * GATE_SPACE
    first = bottom + half(top - bottom - used)
    tracks = {net: (first + index * (GATE_TRACK + GATE_SPACE), first + index * (GATE_TRACK + GATE_SPACE) + GATE_TRACK)
              for index, net in enumerate(nets)}

    # The units that meet across a channel get one block and one via array, because two arrays
    # centred on pad spans of different widths would sit half a pitch apart.
    for column in zip(*placed):
        net = gate_net(data, column[0], group)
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
                riser_left, riser_right = riser_span(pad.center().x, pad.width())
                drawing.box(MET1, riser_left, min(edge, near), riser_right, max(edge, near))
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


def draw_tracks(data, drawing, group, placed, ring):
    # source and drain tracks in met2 over the rows, with a via column on each stripe of the track's net
    by_row = []
    rail = data["RAILS"][group]
    for row_index, slots in enumerate(placed):
        nets = data["TRACKS"][group][row_index]
        left, right = slots[0].x, slots[-1].x + slots[-1].unit.width

        # Tracks stay within the height that every unit of the row covers, so that each via patch lands on its stripe.
        low = max(slot.y for slot in slots)
        high = min(slot.y + slot.unit.height for slot in slots)
        try:
            row_spans = track_spans(nets, rail, low, high - low)
        except ValueError:
            raise SystemExit(f"{group}: row {row_index} is common to all its units over {high - low} nm, "
                             f"too little for {len(nets)} tracks") from None

        by_row.append(dict(zip(nets, row_spans)))
        for net, (bottom, top) in zip(nets, row_spans):
            if net == rail:
                drawing.box(MET2, ring[0], bottom, ring[2], top)
                drawing.via1(ring[0], bottom, ring[0] + RING_WIDTH, top)
                drawing.via1(ring[2] - RING_WIDTH, bottom, ring[2], top)
            else:
                drawing.box(MET2, left, bottom, right, top)
            rows = (top - bottom - VIA1_LANDING) // VIA1_PITCH + 1
            span = (rows - 1) * VIA1_PITCH + VIA1_LANDING
            patch_bottom = half(bottom + top - span)
            for slot in slots:
                for index, (stripe_left, stripe_right) in enumerate(slot.stripes()):
                    if stripe_net(data, slot, group, index) == net:
                        centre = half(stripe_left + stripe_right)
                        patch = (centre - half(VIA1_SIZE) - VIA1_ENCLOSURE, patch_bottom,
                                 centre + half(VIA1_SIZE) + VIA1_ENCLOSURE, patch_bottom + span)
                        drawing.box(MET1, *patch)
                        drawing.via1(*patch)
    return by_row


def draw_group(data, drawing, units, group, ring_bottom):
    # each unit is centred on its row's centre line, so a device keeps its centroid in y whatever its units' widths
    facing = data["FACING"][group]
    rows = row_units(data, units, group)
    reaches = [row_reach(row, side == "down") for row, side in zip(rows, facing)]
    centres, block, height = group_frame(reaches, facing, len(data["GATE_TRACKS"][group]))
    base = ring_bottom + RING_WIDTH + RING_CLEARANCE
    centres = [base + centre for centre in centres]
    block = (base + block[0], base + block[1])
    ring_top = base + height + RING_CLEARANCE + RING_WIDTH

    placed = place_rows(data, drawing, group, rows, centres)
    widest = max(slot.x + slot.unit.width for slots in placed for slot in slots)
    reach_side = max(unit.reach_side for row in rows for unit in row)
    ring_half = widest + reach_side + RING_CLEARANCE + RING_WIDTH
    ring = (-ring_half, ring_bottom, ring_half, ring_top)

    gate_tracks = draw_gates(data, drawing, group, placed, block)
    draw_dummy_ties(drawing, placed, ring)
    row_tracks = draw_tracks(data, drawing, group, placed, ring)
    tracks = {}
    for row in row_tracks:
        for net, span in row.items():
            tracks.setdefault(net, []).append(span)

    # tap ring, and the n-well of a PMOS group
    well = data["WELLS"][group]
    drawing.ring(*ring, NSDM if well == "n" else PSDM)
    outline = ring
    if well == "n":
        outline = (ring[0] - WELL_OVERLAP, ring[1] - WELL_OVERLAP, ring[2] + WELL_OVERLAP, ring[3] + WELL_OVERLAP)
        drawing.box(NWELL, *outline)
    return {"slots": placed, "ring": ring, "outline": outline, "tracks": tracks, "row_tracks": row_tracks,
            "gate_tracks": gate_tracks}


def draw_trunks(data, drawing, groups, top_edge):
    # met3 trunks, P left and N right of the centre line, equal in length
    drawn = db.Region()
    for index, pair in enumerate(data["TRUNKS"]):
        centre = TRUNK_FIRST + index * TRUNK_PITCH
        both = [span for entry in groups.values() for net in pair for span in entry["tracks"].get(net, [])]
        low, high = min(span[0] for span in both), max(span[1] for span in both)
        for sign, net in zip((-1, 1), pair):
            exit_top = data["EXITS"].get(net) == "top"
            left, right = sign * centre - half(TRUNK_WIDTH), sign * centre + half(TRUNK_WIDTH)
            drawing.box(MET3, left, low, right, top_edge if exit_top else high)
            drawn.insert(db.Box(snap(left), snap(low), snap(right), snap(top_edge if exit_top else high)))
            for bottom, top in (span for entry in groups.values() for span in entry["tracks"].get(net, [])):
                drawing.via2(left, bottom, right, top)
            drawing.label(MET3, net, sign * centre, top_edge - LABEL_INSET if exit_top else low + LABEL_INSET)
    return drawn.merged()


def supply_covers(data, groups, trunks, edge, bottom_edge, top_edge):
    # met3 of each rail: a plate across every row that carries the rail's current, a column over each other ring side
    # trunks with their spacing, and the narrow gaps between them closed
    keepout = trunks.sized(MET3_SPACE).sized(MET3_SPACE).sized(-MET3_SPACE)
    covers = {}
    names = list(groups)
    for group, entry in groups.items():
        ring, rail = entry["ring"], data["RAILS"][group]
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


def draw_supplies(data, drawing, groups, trunks, edge, top_edge):
    names = list(groups)
    bottom_edge = groups[names[0]]["ring"][1]
    covers, keepout = supply_covers(data, groups, trunks, edge, bottom_edge, top_edge)
    signals = drawing.region(MET2).sized(MET2_SPACE)
    rail_met2 = {rail: db.Region() for rail in covers}

    # via stacks wherever a ring side is free of other met2
    for group, entry in groups.items():
        ring, rail = entry["ring"], data["RAILS"][group]
        outer = db.Box(*ring)
        sides = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
        for box in rectangles(sides - signals):
            if min(box.width(), box.height()) >= VIA1_LANDING:
                drawing.box(MET2, box.left, box.bottom, box.right, box.top)
                drawing.via1(box.left, box.bottom, box.right, box.top)
                rail_met2[rail].insert(box)
        for bottom, top in entry["tracks"].get(rail, []):
            rail_met2[rail].insert(db.Box(ring[0], bottom, ring[2], top))

    # The lower supply is labelled on the band of its plate below the trunks. The trunks leave
    # through the top edge, so the upper supply gets a met2 strap above its gate tracks instead.
    low_rail, high_rail = data["RAILS"][names[0]], data["RAILS"][names[-1]]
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
            if min(box.width(), box.height()) >= VIA2_LANDING:
                drawing.via2(box.left, box.bottom, box.right, box.top, VIA2_COLUMN_PITCH)
    return {low_rail: {"layer": "met3", "box_um": microns(band)}, high_rail: {"layer": "met2", "box_um": microns(strap)}}


def span_microns(spans):
    return {net: [round(bottom / 1000, 3), round(top / 1000, 3)] for net, (bottom, top) in spans.items()}


def placement(data, groups, size, supplies):
    units = []
    for group, entry in groups.items():
        for slots in entry["slots"]:
            for slot in slots:
                record = {"device": slot.name, "group": group, "row": slot.row, "column": slot.column,
                          "centre_um": slot.centre(), "diffusion_um": [slot.unit.width / 1000, slot.unit.height / 1000],
                          "flipped": slot.flip}
                if slot.name == DUMMY:
                    record["nets"] = data["DUMMIES"][group]
                units.append(record)
    tracks = {group: {"rows": [span_microns(row) for row in entry["row_tracks"]],
                      "gates": span_microns(entry["gate_tracks"])} for group, entry in groups.items()}
    return {"cell": data["CELL"], "size_um": size, "units": units, "tracks_um": tracks, "supplies": supplies}


def main(data, device_folder, output):
    """Draws the core into output (GDS) and writes its placement summary beside it."""
    drawing = Drawing(data["CELL"])
    units = {}
    for group, rows in data["ROWS"].items():
        for name in [data["DUMMY_UNITS"][group]] + [name for row in rows for name in row]:
            if name not in units:
                units[name] = Unit(drawing.layout, device_folder / f"{name}.gds", f"{data['CELL']}_{name}")

    # groups from bottom to top; rings of one well type abut, an n-well keeps its distance
    wells = data["WELLS"]
    groups = {}
    bottom, previous = 0, None
    for group in data["ROWS"]:
        if previous is not None and wells[group] != wells[previous]:
            bottom += WELL_CLEARANCE + WELL_OVERLAP
        groups[group] = draw_group(data, drawing, units, group, bottom)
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
            x = edge - LABEL_INSET if net in data["N_SIDE"] else -edge + LABEL_INSET
            drawing.label(MET2, net, x, half(bottom + top))

    trunks = draw_trunks(data, drawing, groups, top_edge)
    supplies = draw_supplies(data, drawing, groups, trunks, edge, top_edge)

    missing = set(data["PORTS"]) - drawing.labels()
    if missing:
        raise SystemExit(f"ports without a label: {sorted(missing)}")

    drawing.write(output)
    box = drawing.top.dbbox()
    summary = placement(data, groups, [round(box.width(), 3), round(box.height(), 3)], supplies)
    output.with_suffix(".place.json").write_text(json.dumps(summary, indent=1) + "\n")
