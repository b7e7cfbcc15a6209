#!/usr/bin/env python3
# Copies of the built GDS for tests/test_layout_check.tcl, each breaking one rule of layout/check_layout.py

import math
import os
import shutil
import sys

import klayout.db as db

# Bytecode of the imported modules would land in layout/ and tests/, which git does not ignore
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import check_kits  # noqa: E402
from check_devices import input_rows  # noqa: E402
from check_nets import Cell  # noqa: E402
from check_windows import FLIP, read_windows  # noqa: E402

USAGE = "usage: layout_check_copies.py BUILT_GDS WINDOWS FOLDER"
KIT = check_kits.kit("sky130")
# Cut layers and the metals that they join
CUT_METALS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3")}
CUT_SIZE = {"mcon": 0.17, "via1": 0.15, "via2": 0.2}


class Copies:
    def __init__(self, base, folder):
        self.base = base
        self.folder = folder
        self.cell = Cell(base, KIT)
        self.windows = read_windows(os.path.join(folder, "base.windows"), self.cell)
        self.dbu = self.cell.dbu
        self.grid = self.cell.dbu_of(KIT["grid"])

    # One copy: the base read afresh, edited by change(layout, top), written as FOLDER/NAME.gds
    def write(self, name, text, change):
        layout = db.Layout()
        layout.read(self.base)
        change(layout, layout.top_cell())
        layout.write(os.path.join(self.folder, f"{name}.gds"))
        print(f"{name}: {text}")

    def region(self, top, name):
        return db.Region(top.begin_shapes_rec(index(top.layout(), name))).merged()

    # ------------------------------------------------------------------------------------------------ RING

    def ring_parts(self):
        ptap = self.cell.regions["tap"] - self.cell.regions["nwell"]
        loop = next(polygon for polygon in ptap.each() if polygon.holes() == 1)
        outer = loop.bbox()
        inner = db.Polygon(list(loop.each_point_hole(0))).bbox()
        cuts = [piece.bbox() for piece in (self.cell.regions["licon"] & db.Region(loop)).each()]
        return outer, inner, cuts

    # A mirrored pair of tap squares, as wide as the ring, cut from its bottom side a quarter of the hole from the axis
    def ring_broken(self):
        outer, inner, _ = self.ring_parts()
        width = inner.bottom - outer.bottom
        x = -snap(inner.width() // 4, self.grid)
        square = db.Box(x - width // 2, outer.bottom, x + width // 2, inner.bottom)
        self.outside_windows(square)

        def change(layout, top):
            replace(top, "tap", self.region(top, "tap") - pair(square))
        self.write("ring_broken", f"tap squares {self.cell.box_text(square)} and its mirror removed", change)

    # A mirrored pair of gaps set to target: at the corner of the bottom side by moving the cuts nearest to the
    # corner, or mid-way up the left and right sides by removing a cut and closing its neighbours in on the gap
    def ring_gap(self, name, where, target):
        _, inner, cuts = self.ring_parts()
        gap = self.cell.dbu_of(target)
        if where == "corner":
            side = sorted((cut for cut in cuts if cut.top <= inner.bottom and inner.left <= cut.left),
                          key=lambda cut: cut.left)
            within = [cut for cut in side if cut.left - inner.left < gap]
            removed = within[:-1]
            first = within[-1] if within else side[0]
            moved = [(first, db.Vector(inner.left + gap - first.left, 0))]
        else:
            side = sorted((cut for cut in cuts if cut.right <= inner.left and inner.bottom <= cut.bottom),
                          key=lambda cut: cut.bottom)
            middle = min(range(1, len(side) - 1), key=lambda i: abs(side[i].center().y - inner.center().y))
            removed = [side[middle]]
            below, above = side[middle - 1], side[middle + 1]
            closing = above.bottom - below.top - gap
            moved = [(below, db.Vector(0, closing // 2)), (above, db.Vector(0, -(closing - closing // 2)))]
        old = pair(*removed, *(cut for cut, _ in moved))
        new = pair(*(cut.moved(shift) for cut, shift in moved))

        def change(layout, top):
            replace(top, "licon", self.region(top, "licon") - old + new)
        shifts = " and ".join(self.um(shift.x + shift.y) for _, shift in moved)
        self.write(name, f"cuts removed {len(removed)}, moved by {shifts} um, leaving a gap of {self.um(gap)} um at "
                   f"the {where} (bound {KIT['ring_cut_gap']} um), on both sides of the axis", change)

    # ------------------------------------------------------------------------------------------------ DUMMIES

    def end_gates(self, row_number):
        row = input_rows(self.cell)[row_number]
        left = min(row, key=lambda gate: gate.box.left)
        right = max(row, key=lambda gate: gate.box.right)
        if right.box != left.box.transformed(FLIP):
            raise RuntimeError(f"the end gates {left.box} and {right.box} of input row {row_number} are not mirror "
                               "images")
        return left

    # The diffusion of the left end gate from the island's outer end to the gate's inner edge, and its mirror
    def dummies_removed(self):
        gate = self.end_gates(0)
        islands = self.cell.regions["diff"].each()
        island = next(polygon for polygon in islands if polygon.inside(gate.box.center())).bbox()
        cut = db.Box(island.left, island.bottom, gate.box.right, island.top)

        def change(layout, top):
            replace(top, "diff", self.region(top, "diff") - pair(cut))
        self.write("dummies_removed", f"end dummies of the first input row removed: diffusion "
                   f"{self.cell.box_text(cut)} and its mirror", change)

    # The poly contacts of both end dummies of the second input row removed, so that their gates float
    def dummies_floating(self):
        gate = self.end_gates(1)
        poly = next(polygon for polygon in self.cell.regions["poly"].each() if polygon.inside(gate.box.center()))
        contacts = self.cell.regions["licon"] & db.Region(poly)
        if contacts.is_empty():
            raise RuntimeError(f"the end dummy at {gate.box} has no poly contact")
        both = contacts + contacts.transformed(FLIP)

        def change(layout, top):
            replace(top, "licon", self.region(top, "licon") - both)
        self.write("dummies_floating", f"{contacts.count()} poly contacts of each end dummy of the second input row "
                   "removed", change)

    # ------------------------------------------------------------------------------------------------ CENTROID

    # The outermost left unit of a group in the first input row moved out by shift, and its mirror image likewise
    # A unit is two gates of the group beside one drain strip. The two centroids part by 2 shift share, where share
    # is the unit's part of the group's gate area.
    def centroid(self, name, group, side):
        cell = self.cell
        inp, clock = cell.net("INP"), cell.net("CLK")
        drain = cell.net("DP")
        row = input_rows(cell)[0]
        if group == "INP":
            members = [gate for gate in cell.gates if gate.net == inp]
        else:
            rows = [gate for each in input_rows(cell) for gate in each]
            members = [gate for gate in rows if gate.net == clock and drain in (gate.left, gate.right)]
        unit = None
        for first, second in zip(row, row[1:]):
            beside = first.right == drain == second.left
            if first in members and second in members and beside and second.box.right < 0:
                unit = (first, second)
                break
        if unit is None:
            raise RuntimeError(f"no {group} unit on the left of the first input row")
        share = sum(gate.area for gate in unit) / sum(gate.area for gate in members)
        limit = KIT["grid"] / (2 * share) / self.dbu
        shift = (math.ceil(limit) - 1) if side == "under" else (math.floor(limit) + 1)
        distance = 2 * shift * self.dbu * share
        alone = 2 * self.grid * self.dbu * share

        def change(layout, top):
            poly = self.region(top, "poly")
            for gate in unit:
                for box, step in ((gate.box, -shift), (gate.box.transformed(FLIP), shift)):
                    poly = poly - db.Region(box) + db.Region(box.moved(step, 0))
            replace(top, "poly", poly)
        self.write(name, f"{group} unit at x {self.um(unit[0].box.left)} to {self.um(unit[1].box.right)} and its "
                   f"mirror moved apart by {self.um(shift)} um each; unit share {share:.4f}, expected distance "
                   f"{distance:.6f} um; one unit moved alone by two grid steps would move its centroid by "
                   f"{alone * 1000:.3f} nm", change)

    # ------------------------------------------------------------------------------------------------ MIRROR

    # A floating square of side size on one side only, outside every window
    def mirror(self, name, layer, size):
        square = self.free_square(layer, self.cell.dbu_of(size), None)

        def change(layout, top):
            replace(top, layer, self.region(top, layer) + db.Region(square))
        self.write(name, f"{layer} square {self.cell.box_text(square)} added on one side", change)

    # ------------------------------------------------------------------------------------------------ WINDOWS

    # One twin's shape on the first metal layer of the first window stretched by length
    def window_longer(self, name, twin, length):
        metals = KIT["minimum_width"]
        window = next(window for window in self.windows if any(layer in metals for layer in window.layers))
        layer = next(layer for layer in window.layers if layer in metals)
        net_name, point, probe = window.twins[twin]
        net = self.cell.probe(probe, point)
        stub = self.stretch(window, net, layer, self.cell.dbu_of(length))

        def change(layout, top):
            replace(top, layer, self.region(top, layer) + db.Region(stub))
        self.write(name, f"window {window.name}: {net_name} on {layer} longer by {length} um with "
                   f"{self.cell.box_text(stub)}", change)

    # A cut of one twin where both its metals overlap, in the first window and cut layer that leave room
    def window_extra_cut(self):
        for window in self.windows:
            for layer in (layer for layer in window.layers if layer in CUT_METALS):
                for net_name, point, probe in window.twins:
                    net = self.cell.probe(probe, point)
                    cut = self.cut_spot(window, net, layer)
                    if cut is not None:
                        def change(layout, top):
                            replace(top, layer, self.region(top, layer) + db.Region(cut))
                        self.write("window_extra_cut", f"window {window.name}: one more {layer} cut of {net_name} at "
                                   f"{self.cell.box_text(cut)}", change)
                        return
        raise RuntimeError("no window leaves room for one more cut of a twin")

    # A floating square inside a window, on one of its layers or on a layer that it does not list
    def window_foreign(self, name, listed):
        for window in self.windows:
            metals = [layer for layer in ("li", "m1", "m2", "m3") if (layer in window.layers) == listed]
            for layer in metals:
                square = self.free_square(layer, self.cell.dbu_of(KIT["minimum_width"][layer]), window)
                if square is not None:
                    def change(layout, top):
                        replace(top, layer, self.region(top, layer) + db.Region(square))
                    self.write(name, f"window {window.name}: floating {layer} square {self.cell.box_text(square)}",
                               change)
                    return
        raise RuntimeError("no window leaves room for a floating square")

    # ------------------------------------------------------------------------------------------------ INPUT

    def without(self, name, layer):
        def change(layout, top):
            layout.delete_layer(index(layout, layer))
        self.write(name, f"the {layer} layer removed", change)

    def without_label(self, name, label):
        def change(layout, top):
            for layer in KIT["label_layers"].values():
                for datatype in KIT["label_datatypes"]:
                    found = layout.find_layer(layer, datatype)
                    if found is None:
                        continue
                    shapes = top.shapes(found)
                    texts = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == label]
                    for shape in texts:
                        shapes.erase(shape)
        self.write(name, f"the label {label} removed", change)

    # ------------------------------------------------------------------------------------------------ PLACES

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def outside_windows(self, box):
        for window in self.windows:
            if window.box.overlaps(box) or window.box.overlaps(box.transformed(FLIP)):
                raise RuntimeError(f"{box} lies in window {window.name}")

    # Shapes that a new shape on layer must keep clear of: the layer itself and the cuts above and below it
    def obstacles(self, layer):
        result = self.cell.regions[layer].dup()
        for cut, metals in CUT_METALS.items():
            if layer in metals:
                result += self.cell.regions[cut]
        return result

    # A square of side size clear of everything on its layer, on a free spot whose mirror image is free too: in the
    # ring's hole on the left, 0.3 um from every window and shape, or inside the window, 0.1 um from its edges and
    # shapes; None where a window has no room
    def free_square(self, layer, size, window):
        margin = self.cell.dbu_of(0.3 if window is None else 0.1)
        blocked = self.obstacles(layer).sized(margin)
        if window is None:
            _, inner, _ = self.ring_parts()
            area = db.Region(db.Box(inner.left, inner.bottom, 0, inner.top))
            for each in self.windows:
                area -= db.Region(each.box).sized(margin)
        else:
            area = db.Region(window.box).sized(-margin) & db.Region(window.box.transformed(FLIP)).sized(-margin)
        area -= blocked + blocked.transformed(FLIP)
        area = area.sized(-(size // 2 + 1))
        if area.is_empty():
            if window is None:
                raise RuntimeError(f"no free spot for a {layer} square")
            return None
        pieces = area.decompose_trapezoids_to_region()
        corner = min((piece.bbox() for piece in pieces.each()), key=lambda box: (box.bottom, box.left)).p1
        centre = db.Point(snap(corner.x + self.grid, self.grid), snap(corner.y + self.grid, self.grid))
        return square_at(centre, size)

    # A stub as wide as the layer's minimum width, length long, on an edge of the net's shape inside the window
    def stretch(self, window, net, layer, length):
        width = self.cell.dbu_of(KIT["minimum_width"][layer])
        own = self.cell.shapes(net, layer)
        others = self.obstacles(layer) - own
        room = db.Region(window.box).sized(-self.cell.dbu_of(0.05))
        for polygon in (own & db.Region(window.box)).each():
            for edge in polygon.each_edge():
                if edge.length() < width or (edge.dx() and edge.dy()):
                    continue
                for sign in (1, -1):
                    direction = db.Vector(edge.dx() // edge.length(), edge.dy() // edge.length())
                    normal = db.Vector(-direction.y * sign, direction.x * sign)
                    start = edge.p1
                    far = start + direction * width + normal * length
                    stub = db.Box(start, far)
                    region = db.Region(stub)
                    if (region & own).is_empty() and region.inside(room).count() == 1 \
                            and (region.sized(self.cell.dbu_of(0.1)) & others).is_empty():
                        return stub
        raise RuntimeError(f"window {window.name}: no free edge of the twin's {layer} shape to stretch")

    # A cut square inside both metals of the net, clear of every other cut, or None
    def cut_spot(self, window, net, layer):
        size = self.cell.dbu_of(CUT_SIZE[layer])
        low, high = CUT_METALS[layer]
        # Where the twin's two metals overlap, or else on its lower metal alone, never under another net's metal
        box = db.Region(window.box) - (self.cell.regions[high] - self.cell.shapes(net, high))
        centres = db.Region()
        for metals in (self.cell.shapes(net, low) & self.cell.shapes(net, high), self.cell.shapes(net, low)):
            spots = (metals & box) - self.cell.regions[layer].sized(self.cell.dbu_of(0.05))
            centres = spots.sized(-(size // 2 + 1))
            if not centres.is_empty():
                break
        if centres.is_empty():
            return None
        centre = next(iter(centres.decompose_trapezoids_to_region().each())).bbox().center()
        return square_at(centre, size)


# ------------------------------------------------------------------------------------------------ SHAPES

def index(layout, name):
    layer, datatype = KIT["layers"][name]
    return layout.layer(layer, datatype)


def replace(top, name, region):
    shapes = top.shapes(index(top.layout(), name))
    shapes.clear()
    shapes.insert(region)


# Boxes and their mirror images about the axis
def pair(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
        region.insert(box.transformed(FLIP))
    return region


def square_at(centre, size):
    return db.Box(centre.x - size // 2, centre.y - size // 2, centre.x - size // 2 + size, centre.y - size // 2 + size)


def snap(value, grid):
    return int(round(value / grid)) * grid


# ------------------------------------------------------------------------------------------------ MAIN

def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    built, windows, folder = argv
    os.makedirs(folder, exist_ok=True)
    base = os.path.join(folder, "base.gds")
    shutil.copyfile(windows, os.path.join(folder, "base.windows"))
    layout = db.Layout()
    layout.read(built)
    layout.write(base)
    copies = Copies(base, folder)
    copies.ring_broken()
    grid = KIT["grid"]
    for where in ("corner", "middle"):
        for side, target in (("over", KIT["ring_cut_gap"] + grid), ("under", KIT["ring_cut_gap"] - grid)):
            copies.ring_gap(f"ring_{where}_gap_{side}", where, target)
    copies.dummies_removed()
    copies.dummies_floating()
    for group, label in (("INP", "input"), ("boost DP", "boost")):
        for side in ("under", "over"):
            copies.centroid(f"centroid_{label}_{side}", group, side)
    copies.mirror("mirror_met1_added", "m1", KIT["minimum_width"]["m1"])
    copies.mirror("mirror_grid_square_added", "m2", grid)
    # Lengths one database unit over and under the bound
    copies.window_longer("window_a_longer", 0, grid + copies.dbu)
    copies.window_longer("window_b_longer", 1, grid + copies.dbu)
    copies.window_longer("window_a_just_under", 0, grid - copies.dbu)
    copies.window_extra_cut()
    copies.window_foreign("window_foreign_shape", True)
    copies.window_foreign("window_unlisted_layer_shape", False)
    copies.without("met1_missing", "m1")
    copies.without_label("label_missing", "INP")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
