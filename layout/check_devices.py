# Rules on the devices: the guard ring, the dummies of the input rows and the gate-area centroids

import math

import klayout.db as db

from check_nets import RuleError


# ------------------------------------------------------------------------------------------------ RING

def ring(cell, report):
    ptap = cell.regions["tap"] - cell.regions["nwell"]
    loops = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    report.figure("ring", f"{ptap.count()} p-tap polygons, {len(loops)} of them with a hole")
    if len(loops) != 1:
        report.fail("ring", f"{len(loops)} p-tap polygons enclose a hole, expected one closed loop")
        return
    loop = loops[0]
    hull = db.Polygon(list(loop.each_point_hull()))
    if loop.holes() != 1:
        report.fail("ring", f"the p-tap loop at {cell.box_text(hull.bbox())} has {loop.holes()} holes, expected one")
        return
    hole = db.Polygon(list(loop.each_point_hole(0)))
    report.figure("ring", f"loop {cell.box_text(hull.bbox())}, hole {cell.box_text(hole.bbox())}")

    # GATES IN THE HOLE
    gates = cell.regions["poly"] & cell.regions["diff"]
    outside = gates.not_inside(db.Region(hole))
    report.figure("ring", f"{gates.count()} gates, {outside.count()} of them outside the hole")
    if gates.is_empty():
        raise RuleError("no gate (poly over diffusion) in the cell")
    if not outside.is_empty():
        report.fail("ring", f"{outside.count()} gates lie outside the ring's hole, the first at "
                    f"{cell.box_text(next(iter(outside.each())).bbox())}")

    # CUTS ALONG EACH SIDE
    if not (hull.is_box() and hole.is_box()):
        raise RuleError("the ring is not a rectangular frame, so its four sides are not defined")
    outer = hull.bbox()
    inner = hole.bbox()
    bound = cell.dbu_of(cell.kit["ring_cut_gap"])
    cuts = cell.regions["licon"] & db.Region(loop)
    # Each side runs along the hole's edge, from one corner of the hole to the other
    sides = (("bottom", db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
             ("top", db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
             ("left", db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
             ("right", db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"))
    for name, band, axis in sides:
        pieces = [piece.bbox() for piece in (cuts & db.Region(band)).each()]
        if axis == "x":
            spans = [(piece.left, piece.right) for piece in pieces]
            start, end = band.left, band.right
        else:
            spans = [(piece.bottom, piece.top) for piece in pieces]
            start, end = band.bottom, band.top
        gap, gap_start, gap_end = largest_gap(spans, start, end)
        text = (f"{name} side: {len(pieces)} cuts, largest gap {cell.um(gap):.3f} um, {axis} from "
                f"{cell.um(gap_start):.3f} to {cell.um(gap_end):.3f} (bound {cell.um(bound):.3f} um)")
        report.figure("ring", text)
        if gap > bound:
            report.fail("ring", text)


# Largest stretch of [start, end] that no span covers, as (length, from, to)
def largest_gap(spans, start, end):
    best = (0, start, start)
    reach = start
    for low, high in sorted(spans):
        if low - reach > best[0]:
            best = (low - reach, reach, low)
        reach = max(reach, high)
    if end - reach > best[0]:
        best = (end - reach, reach, end)
    return best


# ------------------------------------------------------------------------------------------------ DUMMIES

# Rows holding gates of INP or INN, from the bottom
def input_rows(cell):
    inputs = (cell.net("INP"), cell.net("INN"))
    rows = [row for row in cell.rows() if any(gate.net in inputs for gate in row)]
    if not rows:
        raise RuleError("no device row holds a gate of INP or INN")
    return rows


def dummies(cell, report):
    vss = cell.net("VSS")
    rows = input_rows(cell)
    report.figure("dummies", f"{len(rows)} input rows")
    for row in rows:
        y = cell.um(min(gate.box.bottom for gate in row) + max(gate.box.top for gate in row)) / 2.0
        ends = (("left", min(row, key=lambda gate: gate.box.left)),
                ("right", max(row, key=lambda gate: gate.box.right)))
        texts = [f"{side} end at x {cell.um(gate.centre[0]):.3f} gate {cell.name(gate.net)}, diffusion "
                 f"{cell.name(gate.left)} and {cell.name(gate.right)}" for side, gate in ends]
        report.figure("dummies", f"row at y {y:.3f}: {len(row)} gates; {'; '.join(texts)}")
        for (side, gate), text in zip(ends, texts):
            if not (gate.net == vss and gate.left == vss and gate.right == vss):
                report.fail("dummies", f"row at y {y:.3f}: the {text}, expected a dummy with gate and both "
                            "diffusion neighbours on VSS")


# ------------------------------------------------------------------------------------------------ CENTROID

def centroid(cell, report):
    grid = cell.kit["grid"]
    clock = cell.net("CLK")
    drains = {"DP": cell.net("DP"), "DN": cell.net("DN")}
    inputs = [gate for row in input_rows(cell) for gate in row]
    groups = {
        "INP": [gate for gate in cell.gates if gate.net == cell.net("INP")],
        "INN": [gate for gate in cell.gates if gate.net == cell.net("INN")],
    }
    for drain, net in drains.items():
        other = drains["DN" if drain == "DP" else "DP"]
        groups[f"boost {drain}"] = [gate for gate in inputs if gate.net == clock and net in (gate.left, gate.right)
                                    and other not in (gate.left, gate.right)]
    centres = {}
    for name, gates in groups.items():
        if not gates:
            raise RuleError(f"no gate of the {name} group (CLK gates of the input rows beside {name[-2:]})"
                            if name.startswith("boost") else f"no gate on {name}")
        area = sum(gate.area for gate in gates)
        x = cell.um(sum(gate.area * gate.centre[0] for gate in gates) / area)
        y = cell.um(sum(gate.area * gate.centre[1] for gate in gates) / area)
        centres[name] = (x, y)
        report.figure("centroid", f"{name}: {len(gates)} gates, area {area * cell.dbu ** 2:.4f} um2, "
                      f"centroid ({x:.6f}, {y:.6f})")
    for a, b in (("INP", "INN"), ("boost DP", "boost DN")):
        distance = math.hypot(centres[a][0] - centres[b][0], centres[a][1] - centres[b][1])
        text = f"{a} to {b}: distance {distance:.6f} um (bound {grid:.3f} um)"
        report.figure("centroid", text)
        # The bound is one grid step; the margin only absorbs rounding of the sums
        if distance > grid * (1 + 1e-9):
            report.fail("centroid", text)
