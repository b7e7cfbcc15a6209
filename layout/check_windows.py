# The crossing windows: their file, the mirror about the axis outside them and the twins' lengths inside

import math
import os

import klayout.db as db

from check_kits import TWINS, InputError
from check_nets import RuleError

WINDOW_LAYERS = ("li", "m1", "m2", "m3", "mcon", "via1", "via2")
FLIP = db.Trans(db.Trans.M90)


class Window:
    def __init__(self, name, box, layers, twins):
        self.name = name
        self.box = box
        self.layers = layers
        # (net, point, layer) of each twin
        self.twins = twins


# ------------------------------------------------------------------------------------------------ FILE

# window NAME X1 Y1 X2 Y2 LAYERS NET_A XA YA LAYER_A NET_B XB YB LAYER_B, in um; # lines are comments
def read_windows(path, cell):
    if not os.path.isfile(path):
        raise InputError(f"windows file {path}: no such file")
    with open(path) as channel:
        lines = channel.read().split("\n")
    windows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"windows file {path} line {number}"
        fields = text.split()
        if fields[0] != "window" or len(fields) != 15:
            found = f"{len(fields)} fields" if fields[0] == "window" else f"it starts with '{fields[0]}'"
            raise InputError(f"{where}: '{text}' is not 'window NAME X1 Y1 X2 Y2 LAYERS NET_A XA YA LAYER_A "
                             f"NET_B XB YB LAYER_B' ({found}, expected 15 fields starting with 'window')")
        name = fields[1]
        if name in [window.name for window in windows]:
            raise InputError(f"{where}: window {name} is given twice")
        x1, y1, x2, y2 = (number_of(field, where) for field in fields[2:6])
        if not (x1 < x2 and y1 < y2):
            raise InputError(f"{where}: box ({x1}, {y1}; {x2}, {y2}) of window {name} is empty, "
                             "expected X1 < X2 and Y1 < Y2")
        box = db.Box(cell.dbu_of(x1), cell.dbu_of(y1), cell.dbu_of(x2), cell.dbu_of(y2))
        layers = fields[6].split(",")
        unknown = [layer for layer in layers if layer not in WINDOW_LAYERS]
        if unknown or len(set(layers)) != len(layers):
            raise InputError(f"{where}: layers '{fields[6]}' of window {name}, expected distinct names from "
                             f"{', '.join(WINDOW_LAYERS)}")
        twins = []
        for net, x, y, layer in (fields[7:11], fields[11:15]):
            point = db.Point(cell.dbu_of(number_of(x, where)), cell.dbu_of(number_of(y, where)))
            if layer not in WINDOW_LAYERS:
                raise InputError(f"{where}: probe layer '{layer}' of window {name}, "
                                 f"expected one of {', '.join(WINDOW_LAYERS)}")
            if not box.contains(point):
                raise InputError(f"{where}: probe point ({x}, {y}) of {net} lies outside window {name}")
            twins.append((net, point, layer))
        if twins[0][0] not in TWINS or TWINS[twins[0][0]] != twins[1][0]:
            raise InputError(f"{where}: nets {twins[0][0]} and {twins[1][0]} of window {name} are not twins "
                             f"(twins: INP INN, DP DN, LP LN, OUTP OUTN)")
        windows.append(Window(name, box, layers, twins))
    return windows


def number_of(field, where):
    try:
        value = float(field)
    except ValueError:
        raise InputError(f"{where}: '{field}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: '{field}' is not a finite number")
    return value


# ------------------------------------------------------------------------------------------------ MIRROR

# XOR of a drawn layer and its mirror about x = 0, once per layer
def xor(cell, index):
    if not hasattr(cell, "xors"):
        cell.xors = {}
    if index not in cell.xors:
        region = cell.flat(index)
        cell.xors[index] = region ^ region.transformed(FLIP)
    return cell.xors[index]


def mirror(cell, windows, report):
    boxes = db.Region()
    for window in windows:
        boxes.insert(window.box)
    layers = cell.drawn_layers()
    if not layers:
        raise RuleError("the GDS has no drawn layer")
    for layer, datatype, index in layers:
        name = cell.layer_name(layer, datatype)
        outside = xor(cell, index) - boxes
        text = f"{name} ({layer}/{datatype}): XOR area outside the windows {outside.area() * cell.dbu ** 2:.6f} um2"
        report.figure("mirror", text)
        if not outside.is_empty():
            first = next(iter(outside.each())).bbox()
            report.fail("mirror", f"{text}, {outside.count()} pieces, the first at {cell.box_text(first)}")
    for window in windows:
        parts = []
        total = 0.0
        for layer, datatype, index in layers:
            area = (xor(cell, index) & db.Region(window.box)).area() * cell.dbu ** 2
            if area:
                parts.append(f"{cell.layer_name(layer, datatype)} {area:.6f}")
                total += area
        report.figure("mirror", f"window {window.name}: XOR area {total:.6f} um2 ({', '.join(parts) or 'none'})")


# ------------------------------------------------------------------------------------------------ WINDOWS

def window(cell, windows, report):
    if not windows:
        raise RuleError("the windows file holds no window")
    for window in windows:
        check_window(cell, window, report)


def check_window(cell, window, report):
    rule = "window"
    box = db.Region(window.box)
    # TWIN NETS FROM THE PROBES
    nets = []
    for name, point, layer in window.twins:
        where = f"({cell.um(point.x):.3f}, {cell.um(point.y):.3f}) on {layer}"
        net = cell.probe(layer, point)
        if net is None:
            report.fail(rule, f"{window.name}: no shape at {where}, the probe of {name}")
            return
        try:
            expected = cell.net(name)
        except RuleError as error:
            report.fail(rule, f"{window.name}: {name} cannot be named: {error}")
            return
        if net != expected:
            report.fail(rule, f"{window.name}: the shape at {where} is on {cell.name(net)}, expected {name}")
            return
        nets.append(net)
    (a_name, _, _), (b_name, _, _) = window.twins
    if nets[0] == nets[1]:
        report.fail(rule, f"{window.name}: {a_name} and {b_name} are one net")
        return

    # LENGTHS AND CUTS
    for layer in window.layers:
        a = cell.shapes(nets[0], layer) & box
        b = cell.shapes(nets[1], layer) & box
        if layer in cell.kit["cut_layers"]:
            text = f"{window.name} {layer}: cuts {a_name} {a.count()}, {b_name} {b.count()}"
            report.figure(rule, text)
            if a.count() != b.count():
                report.fail(rule, text)
        else:
            width = cell.kit["minimum_width"][layer]
            a_length = a.area() * cell.dbu ** 2 / width
            b_length = b.area() * cell.dbu ** 2 / width
            text = (f"{window.name} {layer}: length {a_name} {a_length:.4f} um, {b_name} {b_length:.4f} um, "
                    f"difference {abs(a_length - b_length):.4f} um (bound {cell.kit['grid']:.3f} um)")
            report.figure(rule, text)
            if abs(a_length - b_length) > cell.kit["grid"] * (1 + 1e-9):
                report.fail(rule, text)

    # XOR OF THE TWINS ALONE
    # On the window's layers the XOR may hold the twins' shapes and their mirror images, on others nothing
    for layer, datatype, index in cell.drawn_layers():
        name = cell.layer_name(layer, datatype)
        rest = xor(cell, index) & box
        if name in window.layers:
            twins = cell.shapes(nets[0], name) + cell.shapes(nets[1], name)
            rest -= twins + twins.transformed(FLIP)
        if not rest.is_empty():
            report.fail(rule, f"{window.name} {name}: XOR area {rest.area() * cell.dbu ** 2:.6f} um2 in the window is "
                        f"not the twins' shapes on the window's layers nor their mirror images, the first piece at "
                        f"{cell.box_text(next(iter(rest.each())).bbox())}")
    report.figure(rule, f"{window.name}: twins {a_name} and {b_name}, layers {','.join(window.layers)}")
