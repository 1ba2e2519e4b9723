"""Measures the drawn coils of a cell in a GDS file.

usage: measure.py GDS CELL

Prints a Tcl dict on one line: 'deck' holds the device (inductor2 or
inductor3) and the w, s, d (um) and nr_r that the kit's LVS deck derives for
the one IND area, by the same region operations as its inductor extractor,
and the x order of the ports; 'coils' lists each coil inside the
IND area, outermost first, with its turns, width, spacing and inner
diameter (flat to flat) in um. Anything that can't be measured is an
error with a non-zero exit.
"""
import sys

import klayout.db as db

IND, IND_PIN, IND_TEXT, TEXT = (27, 0), (27, 2), (27, 25), (63, 0)
TOPMETAL1, TOPMETAL2 = (126, 0), (134, 0)


class Unmeasured(Exception):
    pass


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def texts(layout, cell, layer, pattern):
    found = db.Texts(cell.begin_shapes_rec(layout.layer(*layer)))
    return found.with_match(pattern, False)


def deck_values(layout, cell):
    """w, s, d and nr_r as the kit's deck derives them for an inductor2 or an inductor3."""
    ind = region(layout, cell, IND).merged()
    tm1, tm2 = region(layout, cell, TOPMETAL1), region(layout, cell, TOPMETAL2)
    core_all = (tm2 + tm1).merged() & ind
    core_all = core_all.merged()
    pins = region(layout, cell, IND_PIN) & core_all
    pins = pins.interacting(ind.edges())
    pin_text = db.Texts(cell.begin_shapes_rec(layout.layer(*IND_TEXT)))
    port = {name: pins.interacting(pin_text.with_match(name, False)) for name in ("LA", "LB", "LC")}
    labelled = {device: ind.interacting(texts(layout, cell, TEXT, device + "*")) for device in ("inductor2", "inductor3")}
    areas = sum(marker.count() for marker in labelled.values())
    if areas != 1:
        raise Unmeasured(f"expected one IND area labelled inductor2 or inductor3, found {areas}")
    device = next(name for name, marker in labelled.items() if marker.count())
    if device == "inductor2":
        # An inductor2 takes its pins on any top metal, and its area must not touch an LC pin
        names = ("LA", "LB")
        ports = port["LA"] + port["LB"]
        core = core_all.interacting(port["LA"], 1).interacting(port["LB"], 1)
        marker = labelled[device].interacting(core).interacting(ports).not_interacting(port["LC"])
        if marker.count() != 1:
            raise Unmeasured("the IND area labelled inductor2 holds no coil between LA and LB, or touches an LC pin")
    else:
        names = ("LA", "LC", "LB")
        la, lb, lc = port["LA"] & tm1, port["LB"] & tm1, port["LC"] & tm2
        ports = la + lb + lc
        core = core_all.interacting(lb, 1).interacting(lc, 1)
        marker = labelled[device]
    area = db.Region(next(iter(marker.each())))
    local = ports.interacting(area)
    if local.count() != len(names):
        raise Unmeasured(f"the IND area has {local.count()} ports on the deck's metals, not {len(names)} ({', '.join(names)})")
    meas = (tm2 & core).merged()
    longest = max(edge.length() for edge in marker.edges().each())
    chosen = meas & area
    widths = [pair.distance() for pair in chosen.width_check(longest, False, db.Metrics.Projection, None, 10).each()]
    widths = [value for value in widths if value != 0]
    # The deck passes the metrics where Ruby takes whole_edges, so it measures
    # whole edges with the default Euclidian metrics
    spaces = [pair.distance() for pair in chosen.space_check(longest, True).each()]
    if not widths or not spaces:
        raise Unmeasured("no width or space of TopMetal2 could be measured in the IND area")
    width, space = min(widths), min(spaces)
    turns = meas.count()
    extents = core.extents().edges()
    excluded = extents.interacting(local)
    kept = extents.not_interacting(excluded)
    diameter = kept.length() - 2 * (turns - 1) * space - 2 * turns * width
    diameter = max(diameter, 0)
    dbu = layout.dbu
    return {"device": device, "w": width * dbu, "s": space * dbu, "d": diameter * dbu, "nr_r": turns,
            "order": " ".join(name for _, name in sorted((port[name].bbox().center().x, name) for name in names))}


def coils(layout, cell):
    """Turns, width, spacing and inner diameter of each concentric coil."""
    ind = region(layout, cell, IND).merged()
    tm2 = (region(layout, cell, TOPMETAL2) & ind).merged()
    if tm2.is_empty():
        raise Unmeasured("no TopMetal2 inside the IND area")
    box = tm2.bbox()
    half = (box.right - box.left) // 2
    centre = db.Point((box.left + box.right) // 2, box.top - half)

    # Rings only: the square that holds the outermost octagon, so that the
    # leads and the bar to LC below it are cut away
    rings = (tm2 & db.Region(db.Box(box.left, centre.y - half, box.right, box.top))).merged()
    found = []
    for piece in rings.each():
        piece_region = db.Region(piece)
        rays = []
        for dx, dy in ((0, 1), (-1, 0), (1, 0)):
            far = db.Point(centre.x + dx * 2 * half, centre.y + dy * 2 * half)
            spans = []
            for edge in (db.Edges([db.Edge(centre, far)]) & piece_region).each():
                near = min(centre.distance(edge.p1), centre.distance(edge.p2))
                spans.append((round(near), round(near) + edge.length()))
            rays.append(sorted(spans))
        if any(ray != rays[0] for ray in rays):
            raise Unmeasured(f"a coil's rings differ between the top, left and right sides: {rays}")
        spans = rays[0]
        if not spans:
            continue
        widths = [end - start for start, end in spans]
        gaps = [spans[i + 1][0] - spans[i][1] for i in range(len(spans) - 1)]
        found.append({"turns": len(spans), "width": max(widths), "narrowest": min(widths),
                      "spacing": max(gaps) if gaps else 0, "closest": min(gaps) if gaps else 0,
                      "diameter": 2 * spans[0][0]})
    if not found:
        raise Unmeasured("no ring crosses the axes of the IND area")
    found.sort(key=lambda coil: -coil["diameter"])
    dbu = layout.dbu
    for coil in found:
        for key in ("width", "narrowest", "spacing", "closest", "diameter"):
            coil[key] = coil[key] * dbu
    return found


def tcl(value):
    if isinstance(value, dict):
        return "{" + " ".join(f"{key} {tcl(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "{" + " ".join(tcl(item) for item in value) + "}"
    if isinstance(value, float):
        return f"{value:.4f}"
    if isinstance(value, str) and " " in value:
        return "{" + value + "}"
    return str(value)


def main(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasured(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unmeasured(f"no cell {name} in {path}")
    print(f"deck {tcl(deck_values(layout, cell))} coils {tcl(coils(layout, cell))}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    except Unmeasured as error:
        sys.exit(f"measure: {error}")
