"""Nets of a cell's interconnect, traced from li1 up through the cuts and named by labels."""

import klayout.db as db
import networkx as nx

from attest_rows import kit


def region(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return []
    return [(text.string, text.position()) for text in db.Texts(top.begin_shapes_rec(index)).each()]


class Nets:
    """Merged metal polygons, the net each belongs to, and the labels of each net.

    A cut joins every polygon, above and below, that holds its centre, because the
    kit's rules make each metal enclose its cuts.
    """

    def __init__(self, layout, top):
        self.polygons = {}
        self.regions = {}
        graph = nx.Graph()
        for metal in kit.METALS:
            self.regions[metal] = region(layout, top, metal)
            self.polygons[metal] = list(self.regions[metal].each())
            graph.add_nodes_from((metal, index) for index in range(len(self.polygons[metal])))

        for lower, upper in zip(kit.METALS, kit.METALS[1:]):
            for cut in region(layout, top, kit.CUTS[lower]).each():
                centre = cut.bbox().center()
                touched = [(metal, index) for metal in (lower, upper)
                           for index, polygon in enumerate(self.polygons[metal])
                           if polygon.bbox().contains(centre) and polygon.inside(centre)]
                for first, second in zip(touched, touched[1:]):
                    graph.add_edge(first, second)

        self.net = {}
        for number, component in enumerate(nx.connected_components(graph)):
            for node in component:
                self.net[node] = number

        self.names = {}
        for metal in kit.METALS:
            for label_layer in (f"{metal}.label", f"{metal}.pin"):
                for text, point in texts(layout, top, label_layer):
                    for index, polygon in enumerate(self.polygons[metal]):
                        if polygon.bbox().contains(point) and polygon.inside(point):
                            self.names.setdefault(self.net[(metal, index)], set()).add(text)

    def touching(self, metal, probe):
        """Nets of the polygons on metal that overlap the region probe with some area."""
        bound = probe.bbox()
        found = set()
        for index, polygon in enumerate(self.polygons[metal]):
            if polygon.bbox().overlaps(bound) and not (db.Region(polygon) & probe).is_empty():
                found.add(self.net[(metal, index)])
        return found
