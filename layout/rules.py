"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS.

The rules and the derived layers (PWell, nSD, N+Activ) follow the SG13G2 Layout
Rules, section 4.2 for the derived layers, sections 5.16 and 5.17 for M1.e, M1.f,
Mn.e and Mn.f, section 5.25 for TM2.bR and section 7.2 for LU.b.

LU.b is measured at the farthest point of every N+Activ area in PWell from its
nearest substrate tie (Activ and pSD in PWell, under a Cont). The kit's deck
flags only areas that lie wholly beyond 20 um, so this measurement is stricter.
The ties are grown by a 512-sided polygon, so a diagonal distance can read up
to 2 nm short.

The smallest space printed for a metal is the smallest one beside a wide part
over a qualifying run, searched up to twice the largest rule of the layer, and
inf when there is none. TM2.bR leaves out wide parts inside IND, as the kit does.

Figures are printed as name = number. The exit status is 1 on a violation and 2
on an input that cannot be read.
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0

# (space, width above, run above) in um
METALS = [
    ("m1", (8, 0), [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]),
    ("m2", (10, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m3", (30, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m4", (50, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("m5", (67, 0), [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]),
    ("tm2", (134, 0), [(5.0, 5.0, 50.0)]),
]

DISC_SIDES = 512


class InputError(Exception):
    pass


class Cell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as err:
            raise InputError(f"cannot read {path}: {err}")
        if name:
            cell = self.layout.cell(name)
            if cell is None:
                raise InputError(f"no cell {name} in {path}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise InputError(f"{path} has {len(tops)} top cells; name one with --cell")
            cell = tops[0]
        self.cell = cell
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, um):
        value = um / self.dbu
        if abs(value - round(value)) > 1e-6:
            raise InputError(f"{um} um is not a whole number of database units ({self.dbu} um)")
        return int(round(value))


def disc(radius):
    # circumscribed and rounded outwards, so the growth holds the whole disc
    reach = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * (k + 0.5) / DISC_SIDES
        x, y = reach * math.cos(angle), reach * math.sin(angle)
        points.append(db.Point(outwards(x), outwards(y)))
    return db.Polygon(points)


def outwards(value):
    magnitude = math.ceil(abs(value) - 1e-6)
    return magnitude if value >= 0 else -magnitude


def grown(region, radius):
    if radius == 0:
        return region.dup()
    return region.minkowski_sum(disc(radius)).merged()


def worst_distance(targets, sources):
    """Smallest radius in database units whose growth of sources covers targets."""
    if (targets - sources).is_empty():
        return 0
    box = targets.bbox() + sources.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(sources, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(cell):
    activ = cell.region(ACTIV)
    gates = activ & cell.region(GATPOLY)
    psd = cell.region(PSD)
    cont = cell.region(CONT)
    if not gates.is_empty():
        for name, region in (("pSD 14/0", psd), ("Cont 6/0", cont)):
            if region.is_empty():
                raise InputError(f"the cell has devices but no {name}")

    nwell = cell.region(NWELL)
    pwell_keep = cell.region(PWELL)
    outside = (nwell + cell.region(PWELL_BLOCK)).merged()
    nsd = (activ - (psd + cell.region(NSD_BLOCK))) + (activ & cell.region(NSD))
    nplus = activ & nsd.merged()
    nplus = ((nplus - outside) + (nplus & pwell_keep)).merged()
    pplus = activ & psd
    ties = ((pplus - outside) + (pplus & pwell_keep)).merged()
    ties = ties.overlapping(cont)

    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    limit = cell.units(LU_B_UM)
    if nplus.is_empty():
        worst, bad = 0.0, db.Region()
    elif ties.is_empty():
        worst, bad = math.inf, nplus
    else:
        worst = worst_distance(nplus, ties) * cell.dbu
        bad = nplus.overlapping(nplus - grown(ties, limit))
    figures["lu_b_worst_um"] = worst
    figures["lu_b_violations"] = bad.count()
    places = [f"LU.b: N+ area at {p.bbox().center().to_dtype(cell.dbu)} lies beyond {LU_B_UM} um of a substrate tie"
              for p in bad.each()]
    return figures, places


def wide_pairs(metal, wide_source, space, width, run, cell):
    half = cell.units(width / 2)
    wide = wide_source.sized(-half).sized(half) & metal
    # shielding is off as in the kit's deck, because the wide parts lie on the metal itself
    return metal.separation_check(
        wide, cell.units(space), metrics=db.Region.Projection,
        min_projection=cell.units(run) + 1, shielded=False)


def wide_spacing(cell):
    figures, places = {}, []
    ind = cell.region(IND)
    for name, layer, rules in METALS:
        metal = cell.region(layer)
        wide_source = metal - ind if name == "tm2" else metal
        search = 2 * max(space for space, _, _ in rules)
        _, width, run = rules[0]
        found = wide_pairs(metal, wide_source, search, width, run, cell)
        smallest = min((pair.distance() for pair in found.each()), default=None)
        markers = db.Region()
        for space, width, run in rules:
            markers += wide_pairs(metal, wide_source, space, width, run, cell).polygons(1)
        markers.merge()
        figures[f"{name}_space_min_um"] = math.inf if smallest is None else smallest * cell.dbu
        figures[f"{name}_violations"] = markers.count()
        for marker in markers.each():
            places.append(f"{name}: space under its wide-line rule at {marker.bbox().center().to_dtype(cell.dbu)}")
    return figures, places


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("layout")
    parser.add_argument("--cell", help="the top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        cell = Cell(args.layout, args.cell)
        activ = cell.region(ACTIV)
        metals = [cell.region(layer) for _, layer, _ in METALS]
        if activ.is_empty() and all(m.is_empty() for m in metals):
            raise InputError(f"cell {cell.cell.name} has nothing on the layers these rules read")
        if not (activ & cell.region(GATPOLY)).is_empty() and metals[0].is_empty():
            raise InputError("the cell has devices but no Metal1 8/0")
        lu_figures, lu_places = latchup(cell)
        metal_figures, metal_places = wide_spacing(cell)
    except InputError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for name, value in {**lu_figures, **metal_figures}.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for place in lu_places + metal_places:
        print(place, file=sys.stderr)
    return 1 if lu_places or metal_places else 0


if __name__ == "__main__":
    sys.exit(main())
