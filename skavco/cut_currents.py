# ============================================================================
# cut_currents.py         DC current through each via array of the core
# ============================================================================
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from skavco.resistor_network import Network, NetworkError
from skavco.wiring import LEF_LAYER

# GDS layers of the kit
ACTIV, POLY, SALBLOCK, MIM = (1, 0), (5, 0), (28, 0), (36, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm1": (126, 0), "tm2": (134, 0)}
# cut layer, its GDS layer, the conductors it may land on, the one above
CUTS = [("cont", (6, 0), ("diffusion", "poly"), "m1"),
        ("v1", (19, 0), ("m1",), "m2"),
        ("v2", (29, 0), ("m2",), "m3"),
        ("v3", (49, 0), ("m3",), "m4"),
        ("v4", (66, 0), ("m4",), "m5"),
        ("tv1", (125, 0), ("mim", "m5"), "tm1"),
        ("tv2", (133, 0), ("tm1",), "tm2")]
LABEL_TYPES = (2, 25)     # pin and inner label datatypes
GRID_UM     = 5.0
CLUSTER_UM  = 1.2        # cuts nearer than this form one array
STACKED     = 100        # dbu


class CutError(ValueError):
    """A layout whose conductors, labels or devices cannot be read."""


def root(parent: list[int], item: int) -> int:
    """Representative of an item's set in a union-find forest."""
    while parent[item] != item:
        parent[item] = parent[parent[item]]
        item = parent[item]
    return item


@dataclass
class Conductor:
    layer: str
    polygon: db.Polygon
    net: int = -1


@dataclass
class CutGroup:
    """Every cut of one layer between the same two conductors."""
    layer: str
    lower: int
    upper: int
    count: int
    box: db.Box
    probe: db.Point


@dataclass
class CutLoad:
    layer: str
    count: int
    current_a: float
    limit_a: float | None
    where_um: tuple[float, float]


@dataclass
class WireLoad:
    layer: str
    current_a: float
    width_um: float
    limit_a_per_um: float | None
    where_um: tuple[float, float]


class Layout:
    """Conductors of a flat core as nodes and its via arrays as resistors.

    Each merged shape of a conductor layer is one ideal node, so a path's
    resistance here is that of its cuts alone.
    """

    def __init__(self, path: str):
        layout = db.Layout()
        layout.read(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CutError(f"{path}: expected one top cell, found {len(tops)}")
        self.dbu = layout.dbu
        top = tops[0]

        def region(spec) -> db.Region:
            index = layout.find_layer(*spec)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        poly = region(POLY)
        active = region(ACTIV)
        layers = {"diffusion": active - poly, "poly": poly - region(SALBLOCK), "mim": region(MIM)}
        layers.update({name: region(spec) for name, spec in METALS.items()})
        self.gates = list((active & poly).each())

        self.conductors: list[Conductor] = []
        self.grid: dict[str, dict[tuple[int, int], list[int]]] = {}
        for name, shapes in layers.items():
            cells: dict[tuple[int, int], list[int]] = defaultdict(list)
            for polygon in shapes.each():
                number = len(self.conductors)
                self.conductors.append(Conductor(name, polygon))
                for key in self._cells(polygon.bbox()):
                    cells[key].append(number)
            self.grid[name] = cells

        groups: dict[tuple[str, int, int], list[db.Box]] = defaultdict(list)
        for name, spec, lowers, upper in CUTS:
            for cut in region(spec).each():
                centre = cut.bbox().center()
                low = next((found for layer in lowers
                            if (found := self.at(layer, centre)) is not None), None)
                high = self.at(upper, centre)
                if low is None or high is None:
                    raise CutError(f"a {name} cut at {self._um(centre)} lands on no "
                                   f"{'/'.join(lowers) if low is None else upper}")
                groups[(name, low, high)].append(cut.bbox())
        self.cuts = []
        for (name, low, high), boxes in groups.items():
            for cluster in self._clusters(boxes):
                box = db.Box()
                for cut in cluster:
                    box += cut
                centre = box.center()
                nearest = min(cluster, key=lambda cut: cut.center().sq_distance(centre))
                self.cuts.append(CutGroup(name, low, high, len(cluster), box, nearest.center()))
        self._nets()
        self.labels = self._labels(layout, top)

    def _clusters(self, boxes: list[db.Box]) -> list[list[db.Box]]:
        """Cuts closer than CLUSTER_UM to each other, as separate arrays."""
        reach = int(CLUSTER_UM / self.dbu)
        cell = 2 * reach
        cells: dict[tuple[int, int], list[int]] = defaultdict(list)
        for number, cut in enumerate(boxes):
            cells[(cut.center().x // cell, cut.center().y // cell)].append(number)
        parent = list(range(len(boxes)))
        for number, cut in enumerate(boxes):
            grown = cut.enlarged(reach, reach)
            i, j = cut.center().x // cell, cut.center().y // cell
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    for near in cells.get((i + di, j + dj), ()):
                        if near != number and grown.overlaps(boxes[near]):
                            parent[root(parent, near)] = root(parent, number)
        clusters: dict[int, list[db.Box]] = defaultdict(list)
        for number, cut in enumerate(boxes):
            clusters[root(parent, number)].append(cut)
        return list(clusters.values())

    def _cells(self, box: db.Box):
        step = GRID_UM / self.dbu
        for i in range(int(box.left // step), int(box.right // step) + 1):
            for j in range(int(box.bottom // step), int(box.top // step) + 1):
                yield i, j

    def at(self, layer: str, point: db.Point) -> int | None:
        step = GRID_UM / self.dbu
        for number in self.grid[layer].get((int(point.x // step), int(point.y // step)), ()):
            if self.conductors[number].polygon.inside(point):
                return number
        return None

    def _nets(self):
        parent = list(range(len(self.conductors)))
        for group in self.cuts:
            parent[root(parent, group.lower)] = root(parent, group.upper)
        for number, conductor in enumerate(self.conductors):
            conductor.net = root(parent, number)

    def _labels(self, layout: db.Layout, top: db.Cell) -> dict[str, set[int]]:
        """Nets named by text on a metal, each with the conductors the pins sit on."""
        names: dict[str, set[int]] = defaultdict(set)
        self.pins: dict[str, set[int]] = defaultdict(set)
        for metal, (number, _) in METALS.items():
            for datatype in LABEL_TYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                shapes = top.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        point = shape.text.trans.disp
                        point = shapes.trans() * db.Point(point.x, point.y)
                        found = self.at(metal, point)
                        if found is None:
                            raise CutError(f"label {shape.text.string} on {metal} sits on no {metal}")
                        names[shape.text.string].add(self.conductors[found].net)
                        if datatype == 2:
                            self.pins[shape.text.string].add(found)
                    shapes.next()
        return names

    # ------------------------------------------------------------------------
    # Terminals
    # ------------------------------------------------------------------------
    def net_of(self, name: str) -> int:
        nets = self.labels.get(name)
        if not nets:
            raise CutError(f"no label names the net {name}")
        if len(nets) > 1:
            raise CutError(f"the labels {name} sit on {len(nets)} separate nets")
        return next(iter(nets))

    def terminals(self, gates: tuple[str, ...], net: str) -> list[int]:
        """Source and drain diffusion on `net` beside the gates of the MOS gated from `gates`."""
        gate_nets = {self.net_of(name) for name in gates}
        wanted = self.net_of(net)
        diffusion = [n for n, c in enumerate(self.conductors) if c.layer == "diffusion"]
        found = set()
        for gate in self.gates:
            poly = self.at("poly", gate.bbox().center())
            if poly is None or self.conductors[poly].net not in gate_nets:
                continue
            probe = db.Region(gate).sized(1)
            for number in diffusion:
                conductor = self.conductors[number]
                if conductor.net == wanted and conductor.polygon.bbox().overlaps(probe.bbox()) \
                        and not (db.Region(conductor.polygon) & probe).is_empty():
                    found.add(number)
        if not found:
            raise CutError(f"no diffusion on {net} lies beside a gate on {'/'.join(gates)}")
        return sorted(found)

    def pin(self, name: str) -> list[int]:
        if name not in self.pins:
            raise CutError(f"no pin is labelled {name}")
        return sorted(self.pins[name])

    # ------------------------------------------------------------------------
    # Currents
    # ------------------------------------------------------------------------
    def loads(self, start: list[int], end: list[int], current_a: float,
              lef: dict) -> tuple[float, list[CutLoad], list[WireLoad]]:
        """Resistance of the cuts alone at the LEF's values, and each array's and each
        wire's share of a DC current from the start conductors to the end ones."""
        resistors = []
        for group in self.cuts:
            per_cut = lef[LEF_LAYER[group.layer]].per_cut
            if per_cut is None:
                raise CutError(f"the LEF gives no resistance for {LEF_LAYER[group.layer]}")
            resistors.append((str(group.lower), str(group.upper), per_cut / group.count))
        network = Network(resistors)
        try:
            ohms = network.resistance([str(n) for n in start], [str(n) for n in end])
            potential = network.solve({str(start[0]): current_a}, [str(n) for n in end],
                                      shorted=[str(n) for n in start])
        except NetworkError as error:
            raise CutError(str(error)) from None

        cuts, landings = [], defaultdict(list)
        for group in self.cuts:
            low, high = str(group.lower), str(group.upper)
            if low not in potential:
                continue
            entry = lef[LEF_LAYER[group.layer]]
            amps = (potential[low] - potential[high]) * group.count / entry.per_cut
            if abs(amps) < 1e-12:
                continue
            cuts.append(CutLoad(group.layer, group.count, abs(amps), entry.limit and entry.limit * 1e-3,
                                self._um(group.probe)))
            landings[group.lower].append((group, -amps))
            landings[group.upper].append((group, amps))

        wires = []
        for number, arrays in landings.items():
            layer = self.conductors[number].layer
            if layer not in LEF_LAYER:
                continue
            limit = lef[LEF_LAYER[layer]].limit
            for group, _ in arrays:
                # arrays stacked over this one pass their current straight through
                near = group.box.enlarged(STACKED, STACKED)
                lateral = abs(sum(amps for other, amps in arrays if other.box.overlaps(near)))
                if lateral > 1e-12:
                    wires.append(WireLoad(layer, lateral, self.width(number, group.probe),
                                          limit and limit * 1e-3, self._um(group.probe)))
        return ohms, cuts, wires

    def _um(self, point: db.Point) -> tuple[float, float]:
        return point.x * self.dbu, point.y * self.dbu

    def width(self, number: int, centre: db.Point) -> float:
        """Narrower of the conductor's two spans through a via array, um.

        The array's whole current is taken to leave along that span, which
        holds for an array at a wire's end and overstates one in its middle.
        """
        polygon = db.Region(self.conductors[number].polygon)
        far = polygon.bbox().enlarged(1, 1)
        spans = []
        for band in (db.Box(far.left, centre.y - 1, far.right, centre.y + 1),
                     db.Box(centre.x - 1, far.bottom, centre.x + 1, far.top)):
            piece = next((p for p in (polygon & db.Region(band)).each()
                          if p.bbox().contains(centre)), None)
            if piece is None:
                layer = self.conductors[number].layer
                raise CutError(f"a via array at {self._um(centre)} lies off its {layer}")
            spans.append(max(piece.bbox().width(), piece.bbox().height()))
        return min(spans) * self.dbu
