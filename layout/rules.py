import math
import os
import sys

import klayout.db as db

# LAYERS

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES

LUB_DISTANCE_UM = 20.0
DISC_POINTS = 360  # one vertex a degree keeps the disc within 1 nm of a circle at 20 um
WINDOW_FACTOR = 4  # least spaces are sought out to this multiple of the rule

# Name, kit rule, layer, wider than (um), parallel run above (um), least space (um).
# The kit applies the 1 um run and the 10 um class to Metal1 too (M1.e, M1.f), so
# Metal1 is checked like Metal2 to Metal5 with its own width and space. TM2.bR is
# only a recommended rule in the kit's deck, and here it always counts, with
# inductors left out of the wide part as the kit does.
WIDE_RULES = [
    ("metal1_wide", "M1.e", METAL1, 0.3, 1.0, 0.22),
    ("metal1_wide10", "M1.f", METAL1, 10.0, 10.0, 0.6),
    ("metal2_wide", "M2.e", METAL2, 0.39, 1.0, 0.24),
    ("metal2_wide10", "M2.f", METAL2, 10.0, 10.0, 0.6),
    ("metal3_wide", "M3.e", METAL3, 0.39, 1.0, 0.24),
    ("metal3_wide10", "M3.f", METAL3, 10.0, 10.0, 0.6),
    ("metal4_wide", "M4.e", METAL4, 0.39, 1.0, 0.24),
    ("metal4_wide10", "M4.f", METAL4, 10.0, 10.0, 0.6),
    ("metal5_wide", "M5.e", METAL5, 0.39, 1.0, 0.24),
    ("metal5_wide10", "M5.f", METAL5, 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

LAYER_NAMES = {
    ACTIV: "Activ", METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3",
    METAL4: "Metal4", METAL5: "Metal5", TOPMETAL2: "TopMetal2",
}


class InputError(Exception):
    pass


# INPUT

def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: file not found")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != b"\x00\x06\x00\x02":
        raise InputError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})")

    top = layout.cell(cell_name)
    if top is None:
        names = " ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise InputError(f"{path}: no cell {cell_name} (top cells: {names})")
    if top.bbox().empty():
        raise InputError(f"{path}: cell {cell_name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def um(layout, value_dbu):
    return f"{value_dbu * layout.dbu:.6g}"


def place(layout, box):
    center = box.center()
    return f"{center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}"


# LU.b

def disc(radius, points):
    step = 2.0 * math.pi / points
    return db.Polygon([
        db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
        for i in range(points)
    ])


# Every point of N+ must lie within the distance, where the kit's LU.b only asks
# that some part of each N+ area does. Ties grow by a disc, not by the kit's
# octagon steps, so the distance is Euclidean. An octagon inside the disc clears
# most N+ cheaply, and only the rest meets the fine disc from the ties in reach.
def beyond(nplus, ties, radius):
    rest = nplus - ties.minkowski_sum(disc(radius, 8))
    if rest.is_empty():
        return rest
    reach = ties.interacting(rest.extents(radius))
    return rest - reach.minkowski_sum(disc(radius, DISC_POINTS))


# The worst distance is the least radius, to one database unit, at which the
# grown ties cover all N+. The bisection keeps only the N+ left beyond the last
# radius that failed, since the worst point lies there.
def worst_distance(nplus, ties, limit, far):
    if far.is_empty():
        low, high, candidates = 0, limit, nplus
    else:
        box = nplus.bbox() + ties.bbox()
        diagonal = math.ceil(math.hypot(box.width(), box.height()))
        low, high, candidates = limit, diagonal + 1, far

    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(candidates, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, candidates = middle, rest
    return high


def check_latchup(layout, top, lines):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)

    # Substrate, N+ and ties as the kit derives pwell, nact_fet and ptap. The kit
    # also cuts a 1 nm seam along DigiSub edges out of the substrate.
    substrate = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - nwell
    substrate -= digisub - digisub.sized(-to_dbu(layout, 0.001))
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & substrate
    ties = activ & psd & substrate
    limit = to_dbu(layout, LUB_DISTANCE_UM)

    if nplus.is_empty():
        lines.append("lub_worst_um not printed: no N+ area outside NWell")
        lines.append("lub_violations = 0")
        return 0
    if ties.is_empty():
        lines.append("lub_worst_um not printed: no substrate tie")
        offenders = nplus
    else:
        far = beyond(nplus, ties, limit)
        worst = worst_distance(nplus, ties, limit, far)
        lines.append(f"lub_worst_um = {um(layout, worst)}")
        offenders = nplus.interacting(far)

    for polygon in offenders.each():
        lines.append(f"LU.b: N+ area at {place(layout, polygon.bbox())} um has parts"
                     f" beyond {LUB_DISTANCE_UM:g} um of a substrate tie")
    lines.append(f"lub_violations = {offenders.count()}")
    return offenders.count()


# WIDE-METAL SPACING

def check_wide(layout, top, rule, lines):
    name, kit_rule, layer, width_um, run_um, space_um = rule
    metal = region(layout, top, layer)
    source = metal
    if layer == TOPMETAL2:
        source = metal - region(layout, top, IND)

    # Wide parts as the kit finds them, by an opening of half the width. A line of
    # exactly that width vanishes, so wide means wider.
    half = to_dbu(layout, width_um / 2.0)
    wide = source.sized(-half).sized(half)

    space = to_dbu(layout, space_um)
    run = to_dbu(layout, run_um) + 1
    window = WINDOW_FACTOR * space
    metrics = db.Region.Euclidian
    nearby = metal.separation_check(wide, window, False, metrics, None, run, None)
    errors = metal.separation_check(wide, space, False, metrics, None, run, None)

    figure = f"{name}_space_min_um"
    layer_name = LAYER_NAMES[layer]
    if wide.is_empty():
        lines.append(f"{figure} not printed: no {layer_name} line wider than {width_um:g} um")
    elif nearby.is_empty():
        lines.append(f"{figure} not printed: no space under {um(layout, window)} um"
                     f" beside a {layer_name} line wider than {width_um:g} um"
                     f" over a run above {run_um:g} um")
    else:
        least = min(pair.distance() for pair in nearby.each())
        lines.append(f"{figure} = {um(layout, least)}")

    for pair in errors.each():
        lines.append(f"{kit_rule}: {um(layout, pair.distance())} um at"
                     f" {place(layout, pair.bbox())} um, under {space_um:g} um")
    lines.append(f"{name}_violations = {errors.count()}")
    return errors.count()


# MAIN

def main():
    # KLayout's -rd options arrive as globals.
    path = globals().get("gds")
    cell_name = globals().get("cell")
    if not path or not cell_name:
        raise InputError("usage: klayout -b -r layout/rules.py -rd gds=FILE -rd cell=NAME")
    layout, top = read_layout(path, cell_name)

    # A wrong layer map would leave every rule with nothing to check.
    read_layers = [ACTIV] + sorted({rule[2] for rule in WIDE_RULES})
    if all(region(layout, top, layer).is_empty() for layer in read_layers):
        names = ", ".join(LAYER_NAMES[layer] for layer in read_layers)
        raise InputError(f"{path}: cell {cell_name} has no shape on {names}")

    lines = []
    violations = check_latchup(layout, top, lines)
    for rule in WIDE_RULES:
        violations += check_wide(layout, top, rule, lines)
    lines.append(f"violations = {violations}")

    # Nothing is printed before every check has run, so a crash leaves no figures.
    print("\n".join(lines))
    return violations


try:
    count = main()
except InputError as error:
    sys.stdout.flush()
    sys.stderr.write(f"rules.py: {error}\n")
    sys.exit(2)

sys.stdout.flush()
if count:
    sys.stderr.write("rules.py: LU.b or wide-metal spacing is broken, see the lines above\n")
    sys.exit(1)
