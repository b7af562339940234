import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH = 20.0  # um (LU.b)
USAGE = "usage: rules.py GDS TOPCELL [--netlist SPICE]"


@dataclass
class SpaceRule:
    name: str
    layer: tuple
    metal: str
    width: float  # um, the line must be wider
    run: float    # um, the parallel run must be longer
    space: float  # um


SPACE_RULES = [SpaceRule("M1.e", (8, 0), "Metal1", 0.3, 1.0, 0.22),
               SpaceRule("M1.f", (8, 0), "Metal1", 10.0, 10.0, 0.6)]
for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    SPACE_RULES += [SpaceRule(f"M{number}.e", layer, f"Metal{number}", 0.39, 1.0, 0.24),
                    SpaceRule(f"M{number}.f", layer, f"Metal{number}", 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", (134, 0), "TopMetal2", 5.0, 50.0, 5.0))


@dataclass
class Result:
    rule: str
    shapes: int              # shapes the rule examined
    violations: int = 0
    margin: float = None     # um, smallest found, negative when violated
    where: tuple = ()        # first violations, um
    note: str = ""


def labels(path, top):
    layout = db.Layout()
    layout.read(str(path))
    texts = set()
    for index in layout.layer_indexes():
        for shape in layout.cell(top).shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    return texts


def check_netlist(netlist, path, top):
    """The netlist must hold the top cell, and every one of its ports must be a label
    of the GDS, so that the figures belong to the circuit simulated."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ValueError(f"{netlist}: no such netlist")
    ports = None
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
            ports = [word for word in words[2:] if "=" not in word]
    if ports is None:
        raise ValueError(f"{netlist}: no subcircuit {top}")
    missing = [port for port in ports if port not in labels(path, top)]
    if missing:
        raise ValueError(f"{path}: the ports {', '.join(missing)} of {top} are not labelled")


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})") from error
    if not layout.has_cell(top):
        raise ValueError(f"{path}: no top cell {top}")
    cell = layout.cell(top)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        result = db.Region(cell.begin_shapes_rec(index))
        result.merge()
        return result

    return layout.dbu, region


def disk(radius, dbu, points=128):
    """Polygon inside a circle of radius um, so a reach it gives is never too long."""
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)), round(r * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def tie_rule(region, dbu):
    nplus = region(ACTIV) - region(PSD) - region(NWELL)
    ties = (region(ACTIV) & region(PSD) - region(NWELL)).interacting(region(CONT))
    shapes = nplus.count()
    if shapes == 0:
        return Result("LU.b", 0, note="no N+ area outside a well, so the rule examined nothing (not measured)")
    if ties.is_empty():
        where = tuple(box_at(polygon.bbox(), dbu) for polygon in list(nplus.each())[:3])
        return Result("LU.b", shapes, shapes, None, where, "no substrate tie at all")

    def uncovered(reach):
        return nplus - ties.minkowski_sum(disk(reach, dbu)) if reach > 0 else nplus - ties

    outside = uncovered(TIE_REACH)
    violations = outside.count()
    low, high = (0.0, TIE_REACH) if violations == 0 else (TIE_REACH, TIE_REACH + 100.0)
    if violations and not uncovered(high).is_empty():
        margin = TIE_REACH - high
    else:
        for _ in range(14):
            middle = (low + high) / 2
            if uncovered(middle).is_empty():
                high = middle
            else:
                low = middle
        margin = TIE_REACH - high
    where = tuple(box_at(polygon.bbox(), dbu) for polygon in list(outside.each())[:3])
    return Result("LU.b", shapes, violations, margin, where)


def space_rule(rule, region, dbu):
    metal = region(rule.layer)
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    shapes = wide.count()
    if shapes == 0:
        return Result(rule.name, 0, note=f"no {rule.metal} wider than {rule.width:g} um, so the rule examined nothing (not measured)")
    window = round((2 * rule.space + 1.0) / dbu)
    run = round(rule.run / dbu) + 1
    # Unshielded, because the wide part lies inside its own line, whose edges
    # would otherwise hide every neighbour.
    pairs = wide.separation_check(metal, window, False, db.Metrics.Projection, None, run, None, False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    space = round(rule.space / dbu)
    close = [pair for pair in pairs.each() if pair.distance() < space]
    margin = min(distances) - rule.space if distances else None
    where = tuple(box_at(pair.bbox(), dbu) for pair in close[:3])
    note = "" if distances else f"no neighbour within {window * dbu:g} um over a run above {rule.run:g} um"
    return Result(rule.name, shapes, len(close), margin, where, note)


def box_at(box, dbu):
    return round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)


def measure(path, top):
    dbu, region = load(path, top)
    return [tie_rule(region, dbu)] + [space_rule(rule, region, dbu) for rule in SPACE_RULES]


def key(rule):
    return rule.lower().replace(".", "_")


def main(argv):
    if len(argv) not in (3, 5) or len(argv) == 5 and argv[3] != "--netlist":
        raise SystemExit(USAGE)
    try:
        results = measure(argv[1], argv[2])
        if len(argv) == 5:
            check_netlist(argv[4], argv[1], argv[2])
    except ValueError as error:
        raise SystemExit(f"rules: {error}")
    unmeasured = 0
    for result in results:
        name = key(result.rule)
        print(f"{name}_shapes = {result.shapes}")
        if result.shapes == 0:
            unmeasured += 1
            print(f"# {result.rule}: {result.note}")
            continue
        print(f"{name}_violations = {result.violations}")
        if result.margin is not None:
            print(f"{name}_margin_um = {result.margin:.3f}")
        text = f"# {result.rule}: {result.shapes} shapes examined, {result.violations} violations"
        if result.margin is not None:
            text += f", smallest margin {result.margin:+.3f} um"
        if result.note:
            text += f", {result.note}"
        if result.where:
            text += ", at " + " ".join(f"({x}, {y})" for x, y in result.where)
        print(text)
    print(f"violations = {sum(result.violations for result in results)}")
    print(f"unmeasured = {unmeasured}")


if __name__ == "__main__":
    main(sys.argv)
