# The cell read from its GDS: layers, nets by connectivity, gates and device rows

import os

import klayout.db as db

from check_kits import InputError

CONDUCTORS = ("diff", "tap", "poly", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3")
# Each pair touches; poly and diffusion are joined only through licon
CONNECTIONS = (("licon", "source_drain"), ("licon", "tap"), ("licon", "poly"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3"))


# A rule that cannot be evaluated on this cell
class RuleError(Exception):
    pass


class Gate:
    def __init__(self, polygon, poly_net, left_net, right_net):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.area = polygon.area()
        self.centre = centroid(polygon)
        self.net = poly_net
        self.left = left_net
        self.right = right_net


# Area-weighted centre of a polygon with holes, in dbu
def centroid(polygon):
    area = 0.0
    x = 0.0
    y = 0.0
    loops = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(i)) for i in range(polygon.holes())]
    for points in loops:
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            x += (a.x + b.x) * cross
            y += (a.y + b.y) * cross
    if area == 0:
        return polygon.bbox().center().x, polygon.bbox().center().y
    return x / (3.0 * area), y / (3.0 * area)


# A point inside the polygon, the centre of its first piece
def inner_point(polygon):
    piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region().each()))
    return piece.bbox().center()


class Cell:
    def __init__(self, path, kit):
        if not os.path.isfile(path):
            raise InputError(f"GDS {path}: no such file")
        self.kit = kit
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"GDS {path}: unreadable ({error})")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"GDS {path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.index = {}
        for name in ("nwell",) + CONDUCTORS:
            layer, datatype = kit["layers"][name]
            index = self.layout.find_layer(layer, datatype)
            if index is None or self.flat(index).is_empty():
                raise InputError(f"GDS {path}: no {name} layer ({layer}/{datatype}), which the check needs")
            self.index[name] = index
        self.regions = {name: self.flat(index) for name, index in self.index.items()}
        self.extract()
        self.find_gates()
        self.derived = {}

    def flat(self, index):
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def box_text(self, box):
        return f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}; {self.um(box.right):.3f}, {self.um(box.top):.3f})"

    # Drawn layers as (layer, datatype, index), label and pin purposes left out
    def drawn_layers(self):
        result = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype not in self.kit["label_datatypes"]:
                result.append((info.layer, info.datatype, index))
        return sorted(result)

    def layer_name(self, layer, datatype):
        for name, pair in self.kit["layers"].items():
            if pair == (layer, datatype):
                return name
        return f"{layer}/{datatype}"

    # NETS
    def extract(self):
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: extractor.make_polygon_layer(self.index[name], name) for name in CONDUCTORS}
        layers["source_drain"] = layers["diff"] - layers["poly"]
        extractor.register(layers["source_drain"], "source_drain")
        for name in ("source_drain", "tap", "poly", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3"):
            extractor.connect(layers[name])
        for a, b in CONNECTIONS:
            extractor.connect(layers[a], layers[b])
        for conductor, layer in self.kit["label_layers"].items():
            for datatype in self.kit["label_datatypes"]:
                index = self.layout.find_layer(layer, datatype)
                if index is not None:
                    texts = extractor.make_text_layer(index, f"{conductor}_label_{datatype}")
                    extractor.connect(layers[conductor], texts)
        extractor.extract_netlist()
        self.extractor = extractor
        self.net_layers = layers
        self.circuit = extractor.netlist().circuit_by_name(self.top.name)
        self.names = {net.cluster_id: net.name for net in self.circuit.each_net() if net.name}

    # Net at a point of a layer, as its cluster id, or None
    def probe(self, layer, point):
        net = self.extractor.probe_net(self.net_layers[layer], point)
        return None if net is None else net.cluster_id

    def shapes(self, net, layer):
        found = self.circuit.net_by_cluster_id(net)
        return self.extractor.shapes_of_net(found, self.net_layers[layer], True).merged()

    def name(self, net):
        if net is None:
            return "none"
        for derived, found in self.derived.items():
            if found == net:
                return derived
        return self.names.get(net, f"${net}")

    # Net of a labelled or derived name, or RuleError
    def net(self, name):
        if name in self.kit["labelled_nets"]:
            found = [net for net, label in self.names.items() if name in label.split(",")]
            if not found:
                raise RuleError(f"no net is labelled {name}")
            if len(found) > 1 or self.names[found[0]] != name:
                raise RuleError(f"the label {name} names {', '.join(self.names[net] for net in found)}, "
                                "expected one net of its own")
            return found[0]
        if name not in self.derived:
            if name in ("TAIL", "DP", "DN"):
                self.derive_drains()
            elif name in ("LP", "LN"):
                self.derive_latches()
            else:
                raise RuleError(f"no net is named {name}")
        return self.derived[name]

    # TAIL beside the gates of both inputs, DP beside the INP gates alone and DN beside the INN gates alone
    def derive_drains(self):
        inp = self.neighbours(self.net("INP"))
        inn = self.neighbours(self.net("INN"))
        shared = inp & inn
        if len(shared) != 1:
            raise RuleError(f"the INP and INN gates share the diffusion nets {self.names_of(shared)}, "
                            "expected TAIL alone")
        tail = shared.pop()
        drains = {}
        for drain, side in (("DP", inp), ("DN", inn)):
            rest = side - {tail}
            if len(rest) != 1:
                raise RuleError(f"the diffusion nets beside the {drain} input gates other than TAIL are "
                                f"{self.names_of(rest)}, expected one drain")
            drains[drain] = rest.pop()
        self.derived.update(TAIL=tail, **drains)

    # LP and LN, the unlabelled nets across a gate from DP and from DN other than TAIL
    def derive_latches(self):
        known = {self.net(name) for name in ("TAIL", "DP", "DN")} | set(self.names)
        latches = {}
        for latch, drain in (("LP", "DP"), ("LN", "DN")):
            across = set()
            for gate in self.gates:
                pair = {gate.left, gate.right}
                if self.derived[drain] in pair:
                    across |= pair - known - {None}
            if len(across) != 1:
                raise RuleError(f"the unlabelled nets across a gate from {drain} are {self.names_of(across)}, "
                                f"expected {latch} alone")
            latches[latch] = across.pop()
        self.derived.update(latches)

    def neighbours(self, net):
        result = set()
        for gate in self.gates:
            if gate.net == net:
                result |= {gate.left, gate.right}
        if not result:
            raise RuleError(f"no gate is on {self.name(net)}")
        return result

    def names_of(self, nets):
        return ", ".join(sorted(self.name(net) for net in nets)) or "none"

    # GATES AND ROWS
    # A gate is poly over diffusion; the tap layer is not diffusion here
    def find_gates(self):
        self.gates = []
        for polygon in (self.regions["poly"] & self.regions["diff"]).each():
            point = inner_point(polygon)
            box = polygon.bbox()
            left = self.probe("source_drain", db.Point(box.left - 1, point.y))
            right = self.probe("source_drain", db.Point(box.right + 1, point.y))
            self.gates.append(Gate(polygon, self.probe("poly", point), left, right))

    # Rows of gates whose spans in y overlap, from the bottom
    def rows(self):
        rows = []
        top = None
        for gate in sorted(self.gates, key=lambda gate: gate.box.bottom):
            if top is None or gate.box.bottom >= top:
                rows.append([])
                top = gate.box.top
            rows[-1].append(gate)
            top = max(top, gate.box.top)
        return [sorted(row, key=lambda gate: gate.box.left) for row in rows]
