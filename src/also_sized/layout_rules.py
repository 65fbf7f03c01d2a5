import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout.floorplan import SHIELD, quiet_nets

LAYER_MAP = Path(__file__).with_name("sky130.layers")
SUPPLIES = ("vss", "vdd")
MOS_PREFIXES = ("pfet", "nfet")

# RING RULES (nm)
TAP_SPACE = 280  # the kit's diff_spacing, also its diff_tap_space for 1.8 V devices
CONTACT_REACH = 1000  # every part of a ring lies this close to a contacted licon
LARGEST_GAP = 10000  # a ring that needs a wider bridge than this counts as no ring

# SHIELD RULES (nm)
# A ground shape beside a wire shields it when the gap between them is narrower than another wire of
# the layer needs (two spacings and a width), so that no other net can run in between.
REACH = {"li1": 510, "met1": 420, "met2": 420, "met3": 900, "met4": 900, "met5": 4800}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
TOLERANCE = 1000  # unshielded edge length of one net on one layer
CAP_PIN_ZONE = 2000  # around a MIM capacitor's capm, where its plates and plate pads lie

# CONNECTIVITY
STACK = [("tap", "licon"), ("sd", "licon"), ("poly_wire", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3_wire"), ("via3_wire", "met4"), ("capm", "via3_cap"), ("via3_cap", "met4"),
         ("met4", "via4"), ("via4", "met5")]


class CheckError(Exception):
    pass


@dataclass
class Miss:
    rule: str
    text: str
    size: float  # nm, to order misses of one rule


def um(value):
    return f"{value / 1000:.3f}"


def where(box):
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)})"


def read_layer_map(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"layer map {path}: {getattr(error, 'strerror', None) or error}")
    layers = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3 or not words[1].isdigit() or not words[2].isdigit():
            raise CheckError(f"layer map {path}: line {number} is not 'name layer datatype'")
        layers[words[0]] = (int(words[1]), int(words[2]))
    needed = {"nwell", "diff", "tap", "poly", "polyres", "licon", "mcon", "via", "via2", "via3", "via4", "capm",
              "nsdm", "psdm", *METALS, *(f"{metal}.label" for metal in METALS)}
    missing = sorted(needed - layers.keys())
    if missing:
        raise CheckError(f"layer map {path}: no entry for {', '.join(missing)}")
    return layers


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        list(record["devices"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"record {path}: can't be read ({type(error).__name__})")
    return record


def shielded_nets(record):
    return list(quiet_nets(record))


def input_devices(record):
    """Transistors whose gate is a shielded net."""
    quiet = shielded_nets(record)
    return [device for device in record["devices"]
            if str(device.get("type", "")).startswith(MOS_PREFIXES) and device.get("g") in quiet]


def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell


# CONNECTIVITY

class Nets:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name, (number, datatype) in layers.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                index = layout.layer(number, datatype)  # absent from the GDS, so empty
            if name.endswith(".label"):
                self.regions[name] = self.l2n.make_text_layer(index, name)
            else:
                self.regions[name] = self.l2n.make_layer(index, name)
        regions = self.regions

        # Source and drain lie between gates, the poly of a resistor body joins nothing, and a via3 on
        # capm is the MIM top plate contact, not a via down to metal3.
        derived = {"sd": regions["diff"] - regions["poly"],
                   "poly_wire": regions["poly"] - regions["polyres"],
                   "via3_cap": regions["via3"] & regions["capm"],
                   "via3_wire": regions["via3"] - regions["capm"]}
        for name, region in derived.items():
            self.l2n.register(region, name)
            regions[name] = region
        for name in ("tap", "sd", "poly_wire", "capm", *METALS):
            self.l2n.connect(regions[name])
        for lower, upper in STACK:
            self.l2n.connect(regions[lower], regions[upper])
        for metal in METALS:
            self.l2n.connect(regions[metal], regions[f"{metal}.label"])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.labels = set()
        for metal in METALS:
            for text in regions[f"{metal}.label"].each():
                self.labels.add(text.string)

    def net(self, name):
        if name not in self.labels:
            raise CheckError(f"{self.cell.name}: no label for net {name}")
        net = self.circuit.net_by_name(name)
        if net is None:
            raise CheckError(f"{self.cell.name}: net {name} has a label but no net of its own")
        return net

    def shapes(self, net, layer):
        return self.l2n.polygons_of_net(net, self.l2n.layer_of(self.regions[layer]), True).merged()

    def named_net_on(self, layer, region):
        for net in self.circuit.each_net():
            if net.name and not self.shapes(net, layer).interacting(region).is_empty():
                return net.name
        return None


def flat(layout, cell, layers, name, transform=None):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    return region.transformed(transform) if transform else region


# RING RULE

def instances_of(cell, name):
    found = []
    for instance in cell.each_inst():
        label = instance.property(61)
        if label == name or (isinstance(label, str) and label.rsplit("_", 1)[0] == name
                              and label.rsplit("_", 1)[-1].isdigit()):
            found.append(instance)
    return found


def closing_gap(ring, gates, frame):
    """Narrowest bridge that closes the ring around every gate, or None past LARGEST_GAP.

    The ring is grown by whole database units from both ends of a gap, so the figure is even and at most
    one unit above the true gap.
    """
    def closed(grow):
        grown = ring.sized(grow) if grow else ring
        outside = (db.Region(frame) - grown).merged()
        outer = db.Region([polygon for polygon in outside.each() if polygon.bbox() == frame])
        return outer.interacting(gates).is_empty()

    if closed(0):
        return 0
    if not closed(LARGEST_GAP // 2):
        return None
    low, high = 0, LARGEST_GAP // 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if closed(middle) else (middle, high)
    return 2 * high


def check_ring(device, cell, layers, nets, report):
    name, kind = device["name"], device["type"]
    pfet = kind.startswith("pfet")
    body = device.get("b")
    placed = instances_of(cell, name)
    if not placed:
        return [Miss("ring", f"ring {name}: no instance {name} in {cell.name}", 0)]
    if len(placed) > 1:
        names = ", ".join(sorted(instance.property(61) for instance in placed))
        return [Miss("ring", f"ring {name}: fingers split over {len(placed)} rings ({names})", 0)]
    instance = placed[0]
    transform = db.ICplxTrans(instance.cplx_trans)
    child = instance.cell
    box = instance.bbox()

    def layer(name):
        return flat(cell.layout(), child, layers, name, transform).merged()

    gates = (layer("poly") & layer("diff")).merged()
    fingers = device.get("fingers", 1)
    if gates.count() != fingers:
        return [Miss("ring", f"ring {name}: {gates.count()} gates drawn in {instance.property(61)}, "
                             f"the record has {fingers} fingers", 0)]

    # ring tap of the body's type
    implant = layer("nsdm") if pfet else layer("psdm")
    well = layer("nwell")
    tap = layer("tap")
    ring = (tap & implant) & well if pfet else (tap & implant) - well
    kind_text = "n+ tap in the n-well" if pfet else "p+ tap outside any n-well"
    misses = []
    if ring.is_empty():
        return [Miss("ring", f"ring {name}: no {kind_text} at {where(box)}", 0)]

    frame = box.enlarged(LARGEST_GAP + 1000, LARGEST_GAP + 1000)
    gap = closing_gap(ring, gates, frame)
    if gap is None:
        misses.append(Miss("ring", f"ring {name}: no closed ring of {kind_text} around its {fingers} fingers "
                                   f"at {where(box)}", LARGEST_GAP))
    else:
        if gap:
            bridges = (ring.sized(gap // 2).sized(-gap // 2) - ring).merged()
            spot = max(bridges.each(), key=lambda polygon: polygon.area()).bbox() if bridges.count() else box
        if gap > TAP_SPACE:
            misses.append(Miss("ring", f"ring {name}: gap {um(gap)} um in the tap at {where(spot)}, "
                                       f"wider than {um(TAP_SPACE)} um", gap))
        elif gap:
            report.append(f"ring {name}: gap {um(gap)} um at {where(spot)}, within {um(TAP_SPACE)} um")

    # contacts along the ring
    contacted = (layer("licon") & ring & layer("li1")).merged()
    bare = (ring - contacted.sized(CONTACT_REACH)).merged()
    if not bare.is_empty():
        worst = max(bare.each(), key=lambda polygon: polygon.area()).bbox()
        misses.append(Miss("ring", f"ring {name}: tap farther than {um(CONTACT_REACH)} um from a contact at "
                                   f"{where(worst)}", worst.width() + worst.height()))

    # the ring's net
    if body not in SUPPLIES:
        report.append(f"ring {name}: body on {body}, not a supply; checked against {body}")
    joined = not (nets.shapes(nets.net(body), "tap") & ring).is_empty()
    if not joined:
        actual = nets.named_net_on("tap", ring)
        text = f"on {actual}" if actual else "on no labelled net"
        misses.append(Miss("ring", f"ring {name}: {text}, not joined to its body net {body}", 0))

    state = "closed" if gap == 0 else f"gap {um(gap)} um" if gap is not None else "open"
    report.append(f"ring {name} ({kind}, {fingers} fingers): {kind_text}, {state}, "
                  f"{'on ' + body if joined else 'not on ' + body}")
    return misses


# SHIELD RULE

def pin_zone(net, nets, cell):
    """Footprints of the devices the net lands on: kit cells holding its poly, diffusion or li1, and MIM
    capacitors with a plate on it."""
    device_level = nets.shapes(net, "poly_wire") | nets.shapes(net, "sd") | nets.shapes(net, "li1")
    zone = db.Region()
    for instance in cell.each_inst():
        box = db.Region(instance.bbox())
        if not device_level.interacting(box).is_empty():
            zone |= box
    plates = nets.shapes(net, "capm") | nets.shapes(net, "met3")
    for capm in nets.regions["capm"].each():
        capm_region = db.Region(capm)
        if not plates.interacting(capm_region).is_empty():
            zone |= capm_region.sized(CAP_PIN_ZONE)
    return zone.merged()


def stretches(edges, reach):
    """Uncovered edges grouped into stretches, longest first, as (length, box)."""
    groups = edges.extents(reach // 2).merged()
    found = []
    for group in groups.each():
        inside = edges.interacting(db.Region(group))
        found.append((inside.length(), inside.bbox()))
    return sorted(found, key=lambda item: (-item[0], item[1].left, item[1].bottom))


def uncovered(edge, ground, over, reach):
    """Parts of one edge with no ground within reach on its outer side and no ground plane over it."""
    length = edge.length()
    direction = db.DVector(edge.dx(), edge.dy()) / length
    start = db.DPoint(edge.p1.x, edge.p1.y)

    def along(point):
        return (db.DPoint(point.x, point.y) - start).sprod(direction)

    band = db.Edges([edge]).extended_out(reach - 1)
    spans = []
    for piece in (ground & band).each():
        positions = [along(point) for point in piece.each_point_hull()]
        spans.append((max(min(positions), 0), min(max(positions), length)))
    for piece in (db.Edges([edge]) & over).each():
        positions = [along(piece.p1), along(piece.p2)]
        spans.append((min(positions), max(positions)))

    parts, position = [], 0
    for low, high in sorted(spans):
        if low > position:
            parts.append((position, low))
        position = max(position, high)
    if position < length:
        parts.append((position, length))
    return [db.Edge((start + direction * low).to_itype(1), (start + direction * high).to_itype(1))
            for low, high in parts if high - low >= 1]


def check_shield(net_name, nets, cell, layers, report):
    net = nets.net(net_name)
    ground = nets.net(SHIELD)
    zone = pin_zone(net, nets, cell).sized(1)
    misses = []
    for position, metal in enumerate(METALS):
        wire = nets.shapes(net, metal)
        if wire.is_empty():
            continue
        reach = REACH[metal]
        half = reach // 2

        # Gaps between the net's own shapes that no other wire fits into are closed first, and edges
        # shorter than the reach are wire ends and jogs.
        closed = wire.sized(half).sized(-half).merged()
        edges = closed.edges().with_length(reach, None, False).outside_part(zone)
        beside = nets.shapes(ground, metal)
        over = db.Region()
        for neighbour in [METALS[index] for index in (position - 1, position + 1) if 0 <= index < len(METALS)]:
            over |= nets.shapes(ground, neighbour)
        over = over.merged().sized(1)
        bare = db.Edges()
        for edge in edges.each():
            for part in uncovered(edge, beside, over, reach):
                bare.insert(part)
        total = bare.length()
        found = stretches(bare, reach)
        report.append(f"shield {net_name} {metal}: {um(total)} um unshielded of {um(edges.length())} um checked "
                      f"({len(found)} stretches)")
        if total > TOLERANCE:
            for length, box in found:
                misses.append(Miss("shield", f"shield {net_name} {metal}: {um(length)} um unshielded at "
                                             f"{where(box)}", length))
        else:
            for length, box in found:
                report.append(f"shield {net_name} {metal}: {um(length)} um unshielded at {where(box)}, "
                              f"within the {um(TOLERANCE)} um tolerance")
    return misses


# CHECK

def check(gds, record_path, cell_name=None, layer_map=LAYER_MAP):
    layers = read_layer_map(layer_map)
    record = read_record(record_path)
    cell_name = cell_name or record.get("cell")
    layout, cell = read_layout(gds, cell_name)
    nets = Nets(layout, cell, layers)
    for name in [*shielded_nets(record), SHIELD]:
        nets.net(name)

    report, misses = [], []
    for device in input_devices(record):
        ring_misses = check_ring(device, cell, layers, nets, report)
        misses += sorted(ring_misses, key=lambda miss: -miss.size)
    for name in shielded_nets(record):
        misses += sorted(check_shield(name, nets, cell, layers, report), key=lambda miss: -miss.size)
    return report, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.layout_rules",
                                     description="Check the input devices' guard rings and the shields of the quiet nets.")
    parser.add_argument("gds")
    parser.add_argument("--record", required=True, help="sizing record, cells/CELL.json")
    parser.add_argument("--cell", help="top cell (default: the record's cell)")
    parser.add_argument("--layers", default=str(LAYER_MAP), help="layer map: name, GDS layer, datatype")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        report, misses = check(args.gds, args.record, args.cell, args.layers)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in report:
        print(line)
    for miss in misses:
        print(f"MISS {miss.text}")
    verdict = f"{len(misses)} miss{'es' if len(misses) > 1 else ''}" if misses else "pass"
    print(f"layout-rules {args.gds}: {verdict} in {time.monotonic() - start:.1f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
