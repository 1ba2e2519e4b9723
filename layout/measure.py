"""Measures the drawn coils of a cell in a GDS file, or the devices of a bank cell.

usage: measure.py GDS CELL
       measure.py --bank GDS CELL

Prints a Tcl dict on one line: 'deck' holds the device (inductor2 or
inductor3) and the w, s, d (um) and nr_r that the kit's LVS deck derives for
the one IND area, by the same region operations as its inductor extractor,
and the x order of the ports; 'coils' lists each coil inside the
IND area, outermost first, with its turns, width, spacing and inner
diameter (flat to flat) in um. Anything that can't be measured is an
error with a non-zero exit.

With --bank, the cell's nets are traced from its labels. 'bits' holds for
each gate pin (B0, B1, ...) the switched nodes that its transistors reach
besides VSS, and on the one such node the MIMs (width, length, whether the
top plate is on TOP), the fingers (width, length, whether the other side
is on VSS) and the rhighs (width, length, whether the other end is on VSS),
in um. 'mims', 'fingers' and 'holds' count the cell's devices. An rhigh
counts only under its EXTBlock and nSD marks.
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


# BANK CELLS
BANK_LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nsd": (7, 0), "cont": (6, 0), "metal1": (8, 0),
               "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
               "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "mim": (36, 0),
               "vmim": (129, 0), "polyres": (128, 0), "extblock": (111, 0)}
STACK = ("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")


def bank(layout, cell):
    """The bank's devices by bit, traced from the gate pins."""
    # Only the top cell's labels name nets: the generators label their own pins
    labels = {}
    for metal in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"):
        for shape in cell.shapes(layout.layer(BANK_LAYERS[metal][0], 25)).each():
            if shape.is_text():
                labels[shape.text_string] = (metal, shape.text_dpos)
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in BANK_LAYERS.items()}
    ndiff = layer["activ"] - layer["psd"]
    derived = {"tap": layer["activ"] & layer["psd"], "gate": layer["poly"] & ndiff, "sd": ndiff - layer["poly"],
               "body": layer["polyres"] & layer["psd"] & layer["nsd"] & layer["extblock"]}
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": derived["sd"], "G": derived["gate"], "P": layer["poly"]})
    l2n.extract_devices(db.DeviceExtractorResistor("RHIGH", 1.0), {"R": derived["body"], "C": layer["poly"]})
    conductors = [layer["poly"], derived["sd"], derived["tap"], layer["mim"], *(layer[name] for name in STACK)]
    for conductor in conductors:
        l2n.connect(conductor)
    for conductor in conductors[:3]:
        l2n.connect(conductor, layer["cont"])
    l2n.connect(layer["cont"], layer["metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["mim"], layer["vmim"])
    l2n.connect(layer["vmim"], layer["topmetal1"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise Unmeasured(f"no circuit {cell.name} was extracted")

    def named(name):
        if name not in labels:
            raise Unmeasured(f"no net is labelled {name}")
        metal, point = labels[name]
        net = l2n.probe_net(layer[metal], point)
        if net is None:
            raise Unmeasured(f"the label {name} is on no {metal}")
        return net.cluster_id

    vss, top = named("VSS"), named("TOP")

    def ends(device, *terminals):
        kind = device.device_class()
        return [device.net_for_terminal(kind.terminal_id(name)).cluster_id for name in terminals]

    dbu = layout.dbu
    fingers = [(device.parameter("W"), device.parameter("L"), *ends(device, "G", "S", "D")) for device in circuit.each_device()
               if device.device_class().name == "NMOS"]
    holds = [(device.parameter("W"), device.parameter("L"), *ends(device, "A", "B")) for device in circuit.each_device()
             if device.device_class().name == "RHIGH"]
    mims = []
    for piece in db.Region(cell.begin_shapes_rec(layout.layer(*BANK_LAYERS["mim"]))).merged().each():
        box = piece.bbox()
        centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)
        plates = [l2n.probe_net(layer[name], centre) for name in ("metal5", "mim")]
        if None in plates:
            raise Unmeasured(f"a MIM at {centre} has no plate on metal5 or no top plate")
        mims.append((box.width() * dbu, box.height() * dbu, *(plate.cluster_id for plate in plates)))

    bits, number = {}, 0
    while f"B{number}" in labels:
        gate = named(f"B{number}")
        mine = [finger for finger in fingers if finger[2] == gate]
        nodes = {net for finger in mine for net in finger[3:] if net != vss}
        found = {"nodes": len(nodes), "mims": [], "fingers": [], "holds": []}
        if len(nodes) == 1:
            node = next(iter(nodes))
            found["mims"] = [[w, l, int(plate == top)] for w, l, bottom, plate in mims if bottom == node]
            found["fingers"] = [[w, l, int(vss in (source, drain))] for w, l, _, source, drain in mine]
            found["holds"] = [[w, l, int({a, b} == {node, vss})] for w, l, a, b in holds if node in (a, b)]
        bits[f"B{number}"] = found
        number += 1
    return {"bits": bits, "mims": len(mims), "fingers": len(fingers), "holds": len(holds)}


def main(path, name, measured=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasured(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unmeasured(f"no cell {name} in {path}")
    if measured == "bank":
        print(" ".join(f"{key} {tcl(value)}" for key, value in bank(layout, cell).items()))
    else:
        print(f"deck {tcl(deck_values(layout, cell))} coils {tcl(coils(layout, cell))}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    measured = None
    if arguments[:1] == ["--bank"]:
        measured, arguments = "bank", arguments[1:]
    if len(arguments) != 2:
        sys.exit(__doc__.strip())
    try:
        main(*arguments, measured)
    except Unmeasured as error:
        sys.exit(f"measure: {error}")
