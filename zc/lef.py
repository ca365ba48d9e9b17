# =============================================================================
# zc/lef.py  LEF abstract of a cell from its GDS
# =============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from zc import template

# -- Names and layers ----------------------------------------------------------

CORE_SITE = "CoreSite"
DOUBLE_SITE = "zc_double"

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

INPUTS = ("A", "B", "CIN_N", "A0", "B0", "A1", "B1")
OUTPUTS = ("X", "XN", "S", "S0", "S1", "COUT_N", "COUT")
DIRECTIONS = {**{name: "INPUT" for name in INPUTS}, **{name: "OUTPUT" for name in OUTPUTS}}

VIA1 = (19, 0)
METAL2 = (10, 0)

# Cut layers with the conductors below and above them
CUTS = (("Cont", template.CONT, ("GatPoly", "Activ"), ("Metal1",)),
        ("Via1", VIA1,          ("Metal1",),          ("Metal2",)))

# Layers written under OBS, in stack order, beside Metal1
OBSTRUCTION_LAYERS = (("Via1", VIA1), ("Metal2", METAL2))

# Every GDS layer number of the kit's interconnect stack, Metal1 to TopMetal2
METAL_STACK = {8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}

HANDLED = {template.METAL1, template.METAL1_PIN, template.METAL1_TEXT, template.PR_BOUNDARY,
           VIA1, METAL2}


class LefError(RuntimeError):
    pass


# -- Geometry ------------------------------------------------------------------

def _um(nm):
    """Integer nanometres (the database unit) as um text, without trailing zeros."""
    sign = "-" if nm < 0 else ""
    whole, part = divmod(abs(nm), 1000)
    if part == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{part:03d}".rstrip("0")


def _rectangles(region, what):
    """Non-overlapping rectangles (x1, y1, x2, y2) covering a merged region.

    Each polygon is cut into horizontal slabs at its vertex heights, and equal
    x intervals of adjacent slabs are joined again, so the result depends only
    on the shape and not on how it was drawn.
    """
    rects = []
    for polygon in region.each():
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise LefError(f"{what}: polygon near ({_um(box.left)}, {_um(box.bottom)}) "
                           "is not rectilinear and cannot be written as RECTs")
        edges = []
        for edge in polygon.each_edge():
            if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y:
                edges.append((edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
        heights = sorted({y for _, y1, y2 in edges for y in (y1, y2)})

        growing = {}
        for bottom, top in zip(heights, heights[1:]):
            xs = sorted(x for x, y1, y2 in edges if y1 <= bottom and y2 >= top)
            current = {}
            for x1, x2 in zip(xs[0::2], xs[1::2]):
                if x1 == x2:
                    continue
                start = growing.pop((x1, x2), bottom)
                current[(x1, x2)] = start
            for (x1, x2), start in growing.items():
                rects.append((x1, start, x2, bottom))
            growing = current
        for (x1, x2), start in growing.items():
            rects.append((x1, start, x2, heights[-1]))

    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


# -- Reading the layout --------------------------------------------------------

def _read(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"GDS not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot be read ({error})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{gds_path}: database unit is {layout.dbu} um, and 0.001 um is expected")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {cell_name}")
    if cell.child_cells() > 0:
        raise LefError(f"{gds_path}: cell {cell_name} holds instances, and a flat cell is expected")
    return layout, cell


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def _labels(layout, cell):
    index = layout.find_layer(*template.METAL1_TEXT)
    labels = []
    if index is None:
        return labels
    for shape in cell.shapes(index).each():
        if shape.is_text():
            disp = shape.text.trans.disp
            labels.append((shape.text_string, db.Point(disp.x, disp.y)))
    return sorted(labels, key=lambda item: (item[0], item[1].x, item[1].y))


def _check_layers(layout, cell, where):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key in HANDLED or info.layer not in METAL_STACK:
            continue
        if not cell.shapes(index).is_empty():
            raise LefError(f"{where}: layer {info.layer}/{info.datatype} holds shapes, "
                           "and zc/lef.py writes no interconnect layer but Metal1, Via1 and Metal2")


def _outline(layout, cell, where):
    boundary = _region(layout, cell, template.PR_BOUNDARY).merged()
    if boundary.is_empty():
        raise LefError(f"{where}: no prBoundary (189/4) to take the cell size from")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{where}: prBoundary (189/4) is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary starts at ({_um(box.left)}, {_um(box.bottom)}), not at the origin")
    return box


# -- Ports ---------------------------------------------------------------------

def _ports(metal1, labels, where):
    """Group the merged Metal1 polygons into ports by their labels."""
    polygons = list(metal1.each())
    owner = {}
    ports = {}
    for name, point in labels:
        touched = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
        if not touched:
            raise LefError(f"{where}: label {name} at ({_um(point.x)}, {_um(point.y)}) touches no Metal1")
        for i in touched:
            other = owner.get(i)
            if other is not None and other != name:
                raise LefError(f"{where}: labels {other} and {name} are on one Metal1 net")
            owner[i] = name
        ports.setdefault(name, []).append(set(touched))

    # Rails may come in labelled pieces that the row joins, as the outer VSS
    # rails of a double-height cell do, and each piece is then a PORT of its
    # own. A signal must be one net.
    for name, pieces in ports.items():
        if name in SUPPLIES:
            continue
        if any(piece != pieces[0] for piece in pieces[1:]):
            raise LefError(f"{where}: labels {name} are on Metal1 that is not connected")

    nets = {}
    for name, pieces in ports.items():
        regions = []
        for piece in {frozenset(piece) for piece in pieces}:
            regions.append(db.Region([polygons[i] for i in sorted(piece)]))
        nets[name] = sorted(regions, key=lambda r: (r.bbox().bottom, r.bbox().left))
    rest = db.Region([polygon for i, polygon in enumerate(polygons) if i not in owner])
    return nets, rest


def _check_pin_shapes(pins, nets, where):
    ports = db.Region()
    for pieces in nets.values():
        for region in pieces:
            ports += region
    stray = pins.merged() - ports
    if not stray.is_empty():
        box = stray.bbox()
        raise LefError(f"{where}: Metal1 pin shape near ({_um(box.left)}, {_um(box.bottom)}) "
                       "is not on a labelled port's Metal1")


def _order(name, directions):
    if name in SUPPLIES:
        return (2, list(SUPPLIES).index(name), name)
    names = list(directions)
    return (0 if directions[name] == "INPUT" else 1, names.index(name), name)


# -- Antenna areas -------------------------------------------------------------

def _area_um2(area_nm2):
    """Area in nm2 as um2 text, rounded half up to 4 decimals, without trailing zeros."""
    steps = (area_nm2 + 50) // 100
    whole, part = divmod(steps, 10000)
    if part == 0:
        return f"{whole}"
    return f"{whole}.{part:04d}".rstrip("0")


def _conductors(layout, top, metal1):
    activ = _region(layout, top, template.ACTIV).merged()
    poly = _region(layout, top, template.GATPOLY).merged()
    layers = {
        "Metal1":  metal1,
        "GatPoly": poly,
        "Activ":   activ - poly,
        "Metal2":  _region(layout, top, METAL2).merged(),
    }
    return activ, {name: [db.Region(p) for p in region.each()] for name, region in layers.items()}


def _antenna(layout, top, metal1, labels, where):
    """Gate and diffusion area in nm2 on the net of every label name.

    A net runs over Metal1, GatPoly, source and drain Activ (Activ not under
    GatPoly) and Metal2, joined where a Cont or Via1 overlaps two of them.
    """
    activ, conductors = _conductors(layout, top, metal1)

    # union-find over (layer, polygon index)
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # cuts
    for cut_name, cut_layer, below, above in CUTS:
        for polygon in _region(layout, top, cut_layer).merged().each():
            cut = db.Region(polygon)
            box = polygon.bbox()
            near = f"{where}: {cut_name} near ({_um(box.left)}, {_um(box.bottom)})"
            ends = []
            for names, missing in ((below, "lands on no"), (above, "is covered by no")):
                found = [(name, i) for name in names for i, region in enumerate(conductors[name])
                         if region.bbox().overlaps(box) and not (region & cut).is_empty()]
                if not found:
                    raise LefError(f"{near} {missing} {' or '.join(names)}")
                ends += found
            for node in ends[1:]:
                parent[root(node)] = root(ends[0])

    # one name on a net
    owners = {}
    for name, point in labels:
        for i, region in enumerate(conductors["Metal1"]):
            if next(region.each()).inside(point):
                other = owners.setdefault(root(("Metal1", i)), name)
                if other != name:
                    raise LefError(f"{where}: labels {other} and {name} are joined into one net "
                                   "through Cont or Via1")

    # areas
    areas = {name: [0, 0] for name in owners.values()}
    for i, region in enumerate(conductors["GatPoly"]):
        name = owners.get(root(("GatPoly", i)))
        if name is not None:
            areas[name][0] += (region & activ).area()
    for i, region in enumerate(conductors["Activ"]):
        name = owners.get(root(("Activ", i)))
        if name is not None:
            areas[name][1] += region.area()
    return {name: tuple(pair) for name, pair in areas.items()}


# -- Writing -------------------------------------------------------------------

def _site_for(height_nm, where):
    if height_nm == round(template.ROW_HEIGHT * 1000):
        return CORE_SITE
    if height_nm == round(template.DOUBLE_HEIGHT * 1000):
        return DOUBLE_SITE
    raise LefError(f"{where}: height {_um(height_nm)} um matches no site, and none was given")


def _shown(path):
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def lef_text(gds_path, cell, site=None, directions=None):
    """The LEF of one cell as text."""
    directions = DIRECTIONS if directions is None else directions
    where = f"{_shown(gds_path)} ({cell})"
    layout, top = _read(gds_path, cell)
    _check_layers(layout, top, where)

    box = _outline(layout, top, where)
    width, height = box.width(), box.height()
    site = site or _site_for(height, where)

    metal1 = _region(layout, top, template.METAL1).merged()
    labels = _labels(layout, top)
    for name, _ in labels:
        if name not in SUPPLIES and name not in directions:
            raise LefError(f"{where}: label {name} names no known port direction")
    nets, rest = _ports(metal1, labels, where)
    _check_pin_shapes(_region(layout, top, template.METAL1_PIN), nets, where)
    antenna = _antenna(layout, top, metal1, labels, where)

    lines = [
        "# " + "=" * 77,
        f"# {cell}.lef  generated by zc/lef.py from {_shown(gds_path)}",
        "# " + "=" * 77,
        "# This file must not be edited, because the build writes it again from the",
        "# layout and signoff compares the two.",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    # pins
    for name in sorted(nets, key=lambda n: _order(n, directions)):
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
            gate_area, diffusion_area = antenna[name]
            if diffusion_area > 0:
                lines.append(f"    ANTENNADIFFAREA {_area_um2(diffusion_area)} LAYER Metal1 ;")
            if gate_area > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {_area_um2(gate_area)} LAYER Metal1 ;"]
        for region in nets[name]:
            lines += ["    PORT", "      LAYER Metal1 ;"]
            for rect in _rectangles(region, f"{where} pin {name}"):
                lines.append("        RECT " + " ".join(_um(v) for v in rect) + " ;")
            lines.append("    END")
        lines.append(f"  END {name}")

    # obstructions
    obstructions = [("Metal1", rest)]
    for layer_name, layer in OBSTRUCTION_LAYERS:
        obstructions.append((layer_name, _region(layout, top, layer).merged()))
    obstructions = [(n, r) for n, r in obstructions if not r.is_empty()]
    if obstructions:
        lines.append("  OBS")
        for layer_name, region in obstructions:
            lines.append(f"    LAYER {layer_name} ;")
            for rect in _rectangles(region, f"{where} {layer_name}"):
                lines.append("      RECT " + " ".join(_um(v) for v in rect) + " ;")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell, out_path, site=None, directions=None):
    """Write the LEF of one cell; nothing is written when the layout is refused."""
    text = lef_text(gds_path, cell, site=site, directions=directions)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(out_path.name + ".partial")
    partial.write_text(text)
    partial.replace(out_path)
    return out_path


# -- Command line --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.lef",
                                     description="Write cells/CELL/CELL.lef from build/gds/CELL.gds.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out-dir", default="cells")
    parser.add_argument("--site", default=None, help="SITE name, instead of the one chosen by height")
    parser.add_argument("--flat", action="store_true", help="write OUT/CELL.lef, not OUT/CELL/CELL.lef")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        gds = Path(args.gds_dir) / f"{cell}.gds"
        out = Path(args.out_dir) / ("" if args.flat else cell) / f"{cell}.lef"
        try:
            write_lef(gds, cell, out, site=args.site)
        except LefError as error:
            print(f"zc.lef: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"zc.lef: wrote {_shown(out)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
