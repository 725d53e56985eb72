# Layers, rules and the arithmetic of the drawing, free of klayout so that the project's own Python can test it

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
VIA1_LANDING = VIA1_SIZE + 2 * VIA1_ENCLOSURE
VIA2_LANDING = VIA2_SIZE + 2 * VIA2_ENCLOSURE
TRUNK_WIDTH, TRUNK_FIRST, TRUNK_PITCH = 1400, 1000, 2400
LABEL_INSET = 300
MET2_SPACE = 300
# The supply plates are wider than 3 um, so met3 keeps the wide-metal spacing from every other net.
MET3_SPACE = 400
MET3_WIDTH = 300
STRAP_SPACE, STRAP_HEIGHT = 300, 2800

DUMMY = "dummy"


def snap(value):
    return int(round(value / GRID)) * GRID


def half(value):
    return snap(value / 2)


def cut_grid(size, pitch, left, bottom, right, top, column_pitch=None):
    """As many cuts as the box holds, centred in it."""
    column_pitch = column_pitch or pitch
    columns = max(1, (right - left - size) // column_pitch + 1)
    rows = max(1, (top - bottom - size) // pitch + 1)
    x0 = half(left + right - (columns - 1) * column_pitch - size)
    y0 = half(bottom + top - (rows - 1) * pitch - size)
    return [(x0 + column * column_pitch, y0 + row * pitch, x0 + column * column_pitch + size, y0 + row * pitch + size)
            for column in range(columns) for row in range(rows)]


def ring_sides(left, bottom, right, top, width=RING_WIDTH):
    """The four sides of a ring, bottom, top, left and right, each running the full length, so they overlap at the corners."""
    return [(left, bottom, right, bottom + width), (left, top - width, right, top),
            (left, bottom, left + width, top), (right - width, bottom, right, top)]


def with_dummies(row):
    return [DUMMY, *row, DUMMY]


def column_widths(rows):
    """The widest unit of each column, because the rows of a group share their columns."""
    return [max(column) for column in zip(*rows)]


def row_lefts(widths, unit_widths):
    """Left edges of a row's units, each centred in its column, the row centred on x = 0."""
    total = sum(widths) + UNIT_GAP * (len(widths) - 1)
    x, lefts = -half(total), []
    for width, unit_width in zip(widths, unit_widths):
        lefts.append(x + half(width - unit_width))
        x += width + UNIT_GAP
    return lefts


def track_spans(nets, rail, bottom, height):
    """Bottom and top of the met2 tracks of a row's nets, spread over its height."""
    # the rail gets a double share of the row's height, since it carries both sides' current
    shares = [2 if net == rail else 1 for net in nets]

    # A low row closes its gaps down to the met2 spacing before its tracks get too narrow for a via2.
    space = TRACK_SPACE
    if (height - len(nets) * space) / sum(shares) < VIA2_LANDING:
        space = max(MET2_SPACE, (height - VIA2_LANDING * sum(shares)) // len(nets))
    share = (height - len(nets) * space) / sum(shares)
    widths = [snap(min(RAIL_MAX if net == rail else TRACK_MAX, share * weight)) for net, weight in zip(nets, shares)]
    if min(widths) < VIA2_LANDING:
        raise ValueError(f"{height} nm is too little for {len(nets)} tracks")

    gap = (height - sum(widths)) / len(nets)
    spans, y = [], bottom + gap / 2
    for width in widths:
        spans.append((snap(y), snap(y) + width))
        y += width + gap
    return spans


def riser_span(centre, pad_width):
    width = min(pad_width, RISER_MAX)
    return centre - half(width), centre - half(width) + width
