"""Measures the kit's tie reach (LU.a, LU.b) and wide-metal spacing on a drawn layout."""

import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
TIE_REACH = 20.0

# layer, GDS number, wider than, run above, space (um)
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}", (number, 0), wider, run, space)
    for n, number in ((2, 10), (3, 30), (4, 50), (5, 67))
    for wider, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]
PROBE = 2.0


def region(layout, cell, layer):
    found = layout.find_layer(*layer)
    if found is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(found)).merged()


def circle(radius, dbu, points=64):
    """A polygon inside the circle, so that a reach measured with it is never generous."""
    return db.Polygon([db.Point(round(radius / dbu * math.cos(2 * math.pi * k / points)),
                                round(radius / dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def farthest_from(nplus, ties, dbu):
    """The farthest distance of any part of nplus from ties, or inf beyond ten times the reach."""
    if ties.is_empty():
        return math.inf

    def reached(radius):
        return (nplus - ties.minkowski_sum(circle(radius, dbu))).is_empty()

    near, far = 0.0, TIE_REACH
    if not reached(far):
        near, far = far, 10 * far
        if not reached(far):
            return math.inf
    while far - near > 0.01:
        middle = (near + far) / 2
        near, far = (near, middle) if reached(middle) else (middle, far)
    return far


def tie_reach(layout, cell):
    """(N+ areas in the substrate, the farthest distance of any part of them from a substrate tie or None, passed).

    A p+ tap inside an isolated p-well (under nBuLay) sits on that well's own net, so it ties no substrate.
    """
    activ, psd, nwell, buried = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, NBULAY))
    nplus = (activ - psd) - nwell - buried
    ties = (activ & psd) - nwell - buried
    if nplus.is_empty():
        return 0, None, True
    farthest = farthest_from(nplus, ties, layout.dbu)
    return nplus.count(), farthest, farthest <= TIE_REACH


def reach_in_wells(wells, devices, ties, dbu):
    """(wells holding devices, the farthest part of them from a tie in their own well or None, passed)."""
    count, worst = 0, None
    for polygon in wells.each():
        well = db.Region(polygon)
        inside = devices & well
        if inside.is_empty():
            continue
        count += 1
        farthest = farthest_from(inside, ties & well, dbu)
        worst = farthest if worst is None else max(worst, farthest)
    return count, worst, worst is None or worst <= TIE_REACH


def well_tie_reach(layout, cell):
    """(isolated p-wells holding N+, the farthest part of that N+ from a tap in its own well or None, passed)."""
    activ, psd, nwell, buried = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, NBULAY))
    return reach_in_wells(buried, (activ - psd) - nwell, (activ & psd) - nwell, layout.dbu)


def nwell_tie_reach(layout, cell):
    """(n-wells holding P+, the farthest part of that P+ from an N+ tie in its own well or None, passed), LU.a."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    return reach_in_wells(nwell, activ & psd & nwell, (activ - psd) & nwell, layout.dbu)


def wide_spacing(metal, wider, run, space, dbu):
    """(wide parts, closest space beside them over the run or None, violations) on one metal."""
    half = round(wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None, 0
    # Unshielded, because a wide line and the metal it was cut from share their edges,
    # which would otherwise hide each other. Each pair is then found from both sides.
    pairs = metal.separation_check(wide, round((space + PROBE) / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    found = {str(pair.bbox()): pair.distance() * dbu for pair in pairs.each()}
    distances = list(found.values())
    closest = min(distances) if distances else None
    violations = sum(distance < space - dbu / 2 for distance in distances)
    return wide.count(), closest, violations


def check(path, top_name=None):
    """Print what was measured; True when every rule holds."""
    layout = db.Layout()
    layout.read(str(path))
    cells = [layout.cell(top_name)] if top_name else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise ValueError(f"{path} has no single top cell{' named ' + top_name if top_name else ''}")
    cell = cells[0]
    passed = True

    count, farthest, ok = tie_reach(layout, cell)
    if count == 0:
        print(f"LU.b: no N+ area outside a well in {cell.name}, nothing to reach")
    else:
        shown = "no substrate tie" if math.isinf(farthest) else f"{farthest:.2f} um"
        print(f"LU.b: {count} N+ areas outside wells, farthest part from a substrate tie {shown} "
              f"(at most {TIE_REACH:g} um){'' if ok else '  VIOLATION'}")
    passed &= ok

    wells, farthest, ok = well_tie_reach(layout, cell)
    if wells:
        shown = "no tap in a well" if math.isinf(farthest) else f"{farthest:.2f} um"
        print(f"LU.b: N+ in {wells} isolated p-wells, farthest part from a tap in its own well {shown} "
              f"(at most {TIE_REACH:g} um){'' if ok else '  VIOLATION'}")
    passed &= ok

    wells, farthest, ok = nwell_tie_reach(layout, cell)
    if wells:
        shown = "no N+ tie in a well" if math.isinf(farthest) else f"{farthest:.2f} um"
        print(f"LU.a: P+ in {wells} n-wells, farthest part from an N+ tie in its own well {shown} "
              f"(at most {TIE_REACH:g} um){'' if ok else '  VIOLATION'}")
    else:
        print(f"LU.a: no P+ area in an n-well in {cell.name}, nothing to reach")
    passed &= ok

    for name, layer, wider, run, space in WIDE_SPACING:
        wide, closest, violations = wide_spacing(region(layout, cell, layer), wider, run, space, layout.dbu)
        rule = f"{name} wider than {wider:g} um, run above {run:g} um: space at least {space:g} um"
        if wide == 0:
            print(f"{rule}: no such line")
        elif closest is None:
            print(f"{rule}: {wide} wide parts, none within {space + PROBE:g} um of a neighbour")
        else:
            print(f"{rule}: {wide} wide parts, closest {closest:.3f} um"
                  f"{f'  VIOLATION at {violations} places' if violations else ''}")
        passed &= violations == 0
    return passed


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: kit_rules.py LAYOUT [TOPCELL]")
    try:
        ok = check(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"kit_rules: cannot read {sys.argv[1]}: {problem}", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if ok else 1)
