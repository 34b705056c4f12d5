import argparse
import sys

import numpy as np
import klayout.db as db

# layers of the kit's KLayout decks (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Sample points lie on a 0.1 um grid clipped to each N+ shape, plus its vertices and the ends of each
# grid row. Distance is 1-Lipschitz, so the figure reads at most 0.071 um below the exact farthest point.
GRID_UM = 0.1

CHUNK = 4096


class LayoutError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def n_active_and_ties(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    if activ.is_empty():
        raise LayoutError("the layout has no Activ")

    # PWell is everything that is neither NWell nor PWell:block, as in the kit's deck
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, PWELL_BLOCK) - nwell

    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return n_active.merged(), ties.merged()


def polygon_edges(polygon):
    return [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in polygon.each_edge()]


def sample_points(polygon, step):
    edges = polygon_edges(polygon)
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]

    box = polygon.bbox()
    first_row = -(-box.bottom // step) * step
    for y in range(first_row, box.top + 1, step):
        crossings = []
        for x1, y1, x2, y2 in edges:
            if (y1 <= y < y2) or (y2 <= y < y1):
                crossings.append(x1 + (y - y1) * (x2 - x1) / (y2 - y1))
        crossings.sort()
        for left, right in zip(crossings[0::2], crossings[1::2]):
            points.append((left, y))
            points.append((right, y))
            first = -(-int(np.ceil(left)) // step) * step
            points += [(x, y) for x in range(first, int(np.floor(right)) + 1, step)]
    return np.array(points, dtype=float)


def nearest_distances(points, segments):
    start = segments[:, 0:2]
    direction = segments[:, 2:4] - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    for begin in range(0, len(points), CHUNK):
        chunk = points[begin:begin + CHUNK, None, :]
        t = np.clip(((chunk - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        closest = start + t[:, :, None] * direction
        result[begin:begin + CHUNK] = np.sqrt(((chunk - closest) ** 2).sum(axis=2)).min(axis=1)
    return result


def farthest(layout, top, grid_um=GRID_UM):
    n_active, ties = n_active_and_ties(layout, top)
    if ties.is_empty():
        raise LayoutError("the layout has no pSD-PWell tie")

    # N+ and ties never overlap, so the nearest tie edge gives the distance to the nearest tie
    segments = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges()], dtype=float)
    step = max(1, int(round(grid_um / layout.dbu)))
    worst = (0.0, None, None)
    for polygon in n_active.each():
        points = sample_points(polygon, step)
        distances = nearest_distances(points, segments)
        index = int(np.argmax(distances))
        if distances[index] > worst[0]:
            worst = (distances[index], points[index], polygon.bbox())
    distance, point, box = worst
    return distance * layout.dbu, point, box, n_active.count()


def check_netlist(path, cell):
    try:
        with open(path) as netlist:
            text = netlist.read().lower()
    except OSError as error:
        raise LayoutError(f"cannot read the netlist {path}: {error}") from error
    if f".subckt {cell.lower()} " not in text:
        raise LayoutError(f"the netlist {path} holds no subcircuit {cell}, so the layout is not the one extracted")


def main(argv=None):
    parser = argparse.ArgumentParser(description="farthest point of N+ active in PWell from a pSD-PWell tie")
    parser.add_argument("gds")
    parser.add_argument("--grid", type=float, default=GRID_UM, help="sampling grid in um")
    parser.add_argument("--netlist", help="extracted netlist that must hold the layout's top cell")
    args = parser.parse_args(argv)

    try:
        layout, top = read_layout(args.gds)
        if args.netlist:
            check_netlist(args.netlist, top.name)
        distance, point, box, shapes = farthest(layout, top, args.grid)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1

    dbu = layout.dbu
    print(f"latchup: {shapes} N+ active shapes in PWell in {top.name}")
    if point is not None:
        print(f"latchup: farthest point at x {point[0] * dbu:.3f} um, y {point[1] * dbu:.3f} um, "
              f"in the N+ active whose box is {box.to_dtype(dbu)}")
    print(f"farthest_um = {distance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
