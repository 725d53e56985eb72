import klayout.db as db

# the layers and rules come along for every drawer that imports this module
from .rules import *  # noqa: F403


class Unit:
    # One generated device, moved so that its diffusion starts at the origin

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
        if DIFF not in regions or MET1 not in regions:
            raise SystemExit(f"{path} holds no transistor")
        diffusion = regions[DIFF].bbox()
        self.cell = layout.create_cell(cell_name)
        for key, region in regions.items():
            self.cell.shapes(layout.layer(*key)).insert(region.moved(-diffusion.left, -diffusion.bottom))
        self.width = diffusion.width()
        self.height = diffusion.height()
        self.box = self.cell.bbox()

        metal = regions[MET1].moved(-diffusion.left, -diffusion.bottom).merged()
        boxes = [polygon.bbox() for polygon in metal.each()]
        self.stripes = sorted((box for box in boxes if box.bottom < self.height and box.top > 0), key=lambda box: box.left)
        self.pads = sorted((box for box in boxes if box.bottom >= self.height), key=lambda box: box.left)
        if not self.pads:
            raise SystemExit(f"{path} has no gate contacts above its diffusion")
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
    def __init__(self, cell, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = layout.create_cell(cell)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def labels(self):
        return {shape.text.string for layer in LABEL.values()
                for shape in self.top.shapes(self.layout.layer(*layer)).each(db.Shapes.STexts)}

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def cuts(self, layer, size, pitch, left, bottom, right, top, column_pitch=None):
        for cut in cut_grid(size, pitch, left, bottom, right, top, column_pitch):
            self.box(layer, *cut)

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
        for side in ring_sides(left, bottom, right, top, width):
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

    def write(self, path):
        # no timestamps, so that an unchanged drawing gives the same bytes
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def rectangles(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def microns(box):
    return [round(value / 1000, 3) for value in (box.left, box.bottom, box.right, box.top)]
