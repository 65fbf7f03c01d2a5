from dataclasses import dataclass, field

from .devices import MOS_KINDS, RES_KINDS, STUB, VIA2, check_names, element, resistors
from .geometry import Label, LayoutError, Rect, Shape, snap

INPUT = "in"
SHIELD = "vss"

# CHANNELS AND TRUNKS
TRACK = 340  # metal3, so that a via2 needs no pad
TRACK_PITCH = 700
TRACK_MARGIN = 120  # puts a track's metal3 exactly met3.2 from an outline, which capacitor metal3 may reach
TRUNK = 340  # metal4, wide enough for a via3 without a pad
TRUNK_PITCH = 640
VIA3 = 320
OVERHANG = VIA2 // 2 + 50  # metal past a via2 centre at a wire's end
DROP_CLEARANCE = STUB + 140  # centre to centre, metal2 drops of two nets that meet in y
GUARD_OFFSET = STUB + 160  # centre to centre, drop to guard drop
M2_SPACING = 140
M3_SPACING = 300
SHORTEST_TRACK = 1000  # a lone pin still gets room for its label
LABEL = 300
WELL_SPACING = 1270  # nwell.2a, between wells on different nets
CAP_CLEARANCE = 1500


def gap(left, right):
    """Clearance between two outlines (wells included) in a row."""
    pair = {left.well, right.well}
    if "cap" in pair:
        return CAP_CLEARANCE
    if "hv" in pair:
        return 1000
    if pair == {"p"} and left.body != right.body:
        return WELL_SPACING
    if len(pair) == 1 or pair == {"n", "r"}:
        return -60  # wells and substrate rings of one net overlap and merge
    return 400


def clearance(lower, upper):
    """Least channel height between two rows, from the pairs of outlines that face each other."""
    least = 0
    for below in lower:
        for above in upper:
            a, b = below.placed_outline, above.placed_outline
            if a.x2 <= b.x1 or b.x2 <= a.x1:
                continue
            pair = {below.well, above.well}
            least = max(least, WELL_SPACING if pair == {"p"} else gap(below, above))
    return least


@dataclass
class Pin:
    net: str
    x: int
    item: object  # the element whose terminal this is
    offset: int  # where the metal2 drop starts, above the element's origin
    rising: bool  # comes up from the row below the channel

    @property
    def y(self):
        return self.item.origin[1] + self.offset


@dataclass
class Track:
    net: str
    pins: list = field(default_factory=list)
    reach: set = field(default_factory=set)  # columns of its net that the track must cross
    level: int = 0
    y: int = 0
    lo: int = 0
    hi: int = 0


@dataclass
class Node:
    """Tracks that take consecutive levels, with the nodes that must lie lower."""
    tracks: list
    below: set = field(default_factory=set)
    level: int = 0

    @property
    def nets(self):
        return {track.net for track in self.tracks}


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)
    levels: int = 0

    @property
    def tracks(self):
        return [track for node in self.nodes.values() for track in node.tracks]


@dataclass
class Column:
    net: str
    x: int
    first: int  # channel range
    last: int


@dataclass
class Layout:
    cell: str
    elements: list
    shapes: list
    labels: list
    box: Rect
    unguarded: list  # input drops that found no room for a guard


def row_width(row):
    if not row:
        return 0
    return sum(item.outline.width for item in row) + sum(gap(a, b) for a, b in zip(row, row[1:]))


def row_order(row):
    ranks = {"p": 0, "n": 1, "r": 2, "hv": 3, "cap": 4}
    return sorted(row, key=lambda item: (INPUT in item.nets(), ranks[item.well], item.body or "", item.index))


def pack(items, width):
    rows = []
    for item in sorted(items, key=lambda item: (-item.outline.height, -item.outline.width, item.index)):
        for row in rows:
            if row_width(row_order(row + [item])) <= width:
                row.append(item)
                break
        else:
            rows.append([item])
    return [row_order(row) for row in rows]


def chains(devices):
    """Resistors joined end to end through nets that touch nothing else, in netlist order."""
    uses = {}
    for device in devices:
        for key, net in device.items():
            if key in ("d", "g", "s", "b", "top", "bottom", "r0", "r1"):
                uses[net] = uses.get(net, 0) + 1
    members = [device for device in devices if device.get("type") in RES_KINDS]
    following = {}
    for device in members:
        for other in members:
            if (other is not device and other["r0"] == device["r1"] and uses[device["r1"]] == 2
                    and (other["type"], other["l"], other["b"]) == (device["type"], device["l"], device["b"])):
                following[device["name"]] = other
    followed = {other["name"] for other in following.values()}
    groups = []
    for device in members:
        if device["name"] in followed:
            continue
        group = [device]
        while group[-1]["name"] in following and len(group) <= len(members):
            group.append(following[group[-1]["name"]])
        groups.append(group)
    return groups


def pieces(device, width):
    """Split a transistor wider than a row into gencells of nearly equal finger counts."""
    whole = element(device, quiet=(INPUT,))
    fingers = device.get("fingers", 1)
    if width is None or whole.outline.width <= width or fingers == 1:
        return [whole]
    for count in range(2, fingers + 1):
        parts = []
        for part in range(count):
            share = dict(device, name=f"{device['name']}_{part}", fingers=fingers // count + (part < fingers % count))
            parts.append(element(share, quiet=(INPUT,)))
        if max(item.outline.width for item in parts) <= width:
            return parts
    return parts


def elements(record, width=None):
    substrate = sorted({device["b"] for device in record["devices"]
                        if device["type"].startswith("nfet") or device["type"] in RES_KINDS})
    if len(substrate) > 1:
        raise LayoutError(f"nfet and resistor bodies on {', '.join(substrate)} would all tap the one substrate")
    for device in record["devices"]:
        check_names(device)
    heads = {group[0]["name"]: group for group in chains(record["devices"])}
    items = []
    for index, device in enumerate(record["devices"]):
        if device["type"] in RES_KINDS:
            group = heads.get(device["name"])
            made = [resistors(group)] if group else []
        elif device["type"] in MOS_KINDS and device["g"] != INPUT:
            # the input device keeps one closed guard ring
            made = pieces(device, width)
        else:
            made = [element(device, quiet=(INPUT,))]
        for item in made:
            item.index = index
            items.append(item)
    return items


def facing(row, flipped):
    """Nets that a row sends into the channel below it and into the one above it."""
    below, above = set(), set()
    for item in row:
        for terminal in item.terminals:
            up = terminal.up != (flipped and item.well != "cap")
            (above if up else below).add(terminal.net)
    return below, above


def channel_cost(rows, flips):
    """Tracks that the channels would need if every net took one, the input three."""
    sides = [facing(row, flipped) for row, flipped in zip(rows, flips)]
    total = 0
    for index in range(len(rows) + 1):
        nets = (sides[index - 1][1] if index else set()) | (sides[index][0] if index < len(rows) else set())
        total += len(nets) + (2 if INPUT in nets else 0)
    return total


def arrange(items, width):
    """Rows from bottom to top, in the order and orientation that need fewest tracks.

    A mirrored row sends its gates down and its drains, sources and bodies up, so that facing rows can share tracks.
    Capacitors are never mirrored.
    """
    rows = pack(items, width)
    flips = [index % 2 == 1 for index in range(len(rows))]
    cost = channel_cost(rows, flips)
    improved = True
    while improved:
        improved = False
        moves = [("flip", index, None) for index in range(len(rows))]
        moves += [("swap", a, b) for a in range(len(rows)) for b in range(a + 1, len(rows))]
        moves += [("move", a, b) for a in range(len(rows)) for b in range(len(rows)) if a != b]
        for kind, a, b in moves:
            trial_rows, trial_flips = list(rows), list(flips)
            if kind == "flip":
                trial_flips[a] = not trial_flips[a]
            elif kind == "swap":
                trial_rows[a], trial_rows[b] = trial_rows[b], trial_rows[a]
                trial_flips[a], trial_flips[b] = trial_flips[b], trial_flips[a]
            else:
                trial_rows.insert(b, trial_rows.pop(a))
                trial_flips.insert(b, trial_flips.pop(a))
            trial = channel_cost(trial_rows, trial_flips)
            if trial < cost:
                rows, flips, cost, improved = trial_rows, trial_flips, trial, True
    return [[item.mirrored() if flipped and item.well != "cap" else item for item in row]
            for row, flipped in zip(rows, flips)]


def place_columns(rows):
    for row in rows:
        x = 0
        for position, item in enumerate(row):
            if position:
                x += gap(row[position - 1], item)
            item.origin = (x - item.outline.x1, 0)
            x += item.outline.width


def collect_pins(rows):
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for item in row:
            for terminal in item.terminals:
                channel = channels[index + 1] if terminal.up else channels[index]
                channel.pins.append(Pin(terminal.net, item.origin[0] + terminal.x, item, terminal.y, terminal.up))
    return channels


def near(a, b):
    return abs(a - b) < DROP_CLEARANCE


def plan_nodes(pins, split):
    """Group a channel's pins into nodes, and say which nodes must lie below which.

    A rising drop must end on a lower track than any falling drop of another net beside it. The input
    runs between two ground tracks: rising ground pins land on the lower one, falling ones on the upper.
    With split set, every rising net lies below every falling one, which can't form a loop.
    """
    shielded = any(pin.net == INPUT for pin in pins)

    def key(pin):
        if shielded and pin.net in (INPUT, SHIELD):
            return INPUT
        return (pin.net, pin.rising) if split else pin.net

    nodes = {}
    for pin in pins:
        name = key(pin)
        if name == INPUT:
            node = nodes.setdefault(name, Node([Track(SHIELD), Track(INPUT), Track(SHIELD)]))
            node.tracks[1 if pin.net == INPUT else 0 if pin.rising else 2].pins.append(pin)
        else:
            nodes.setdefault(name, Node([Track(pin.net)])).tracks[0].pins.append(pin)

    rising = [pin for pin in pins if pin.rising]
    falling = [pin for pin in pins if not pin.rising]
    for low in rising:
        for high in falling:
            if key(low) != key(high) and near(low.x, high.x):
                nodes[key(high)].below.add(key(low))

    # GUARD ROOM
    # A guard drop runs from the input pin's row to the input track, like a drop of the shield block.
    for pin in pins:
        if pin.net != INPUT:
            continue
        for side in (-1, 1):
            x = pin.x + side * GUARD_OFFSET
            for other in falling if pin.rising else rising:
                if key(other) != INPUT and near(other.x, x):
                    if pin.rising:
                        nodes[key(other)].below.add(INPUT)
                    else:
                        nodes[INPUT].below.add(key(other))

    if split:
        for name, node in nodes.items():
            if name != INPUT and not name[1]:
                node.below |= {other for other in nodes if other == INPUT or other[1]}
            elif name == INPUT:
                node.below |= {other for other in nodes if other != INPUT and other[1]}
    return nodes


def acyclic(nodes):
    state = {}

    def visit(name):
        if state.get(name) == "open":
            return False
        if state.get(name) != "done":
            state[name] = "open"
            if not all(visit(other) for other in nodes[name].below):
                return False
            state[name] = "done"
        return True

    return all(visit(name) for name in nodes)


def choose_x(spans):
    """The x that adds least metal3 to reach a column from every span."""
    candidates = sorted({edge for span in spans for edge in span})
    return min(candidates, key=lambda x: (sum(max(lo - x, 0, x - hi) for lo, hi in spans), x))


def free_x(wanted, blocked, low, high, offsets=(0,)):
    """The x nearest to wanted that leaves a column at every offset from it out of the blocked open intervals.

    blocked gives the intervals for each offset. Inside [low, high] where that can be.
    """
    points = {snap(wanted)}
    for offset, intervals in zip(offsets, blocked):
        points |= {edge - offset for interval in intervals for edge in interval}
    options = [x for x in points if all(not lo < x + offset < hi for offset, intervals in zip(offsets, blocked)
                                        for lo, hi in intervals)]
    inside = [x for x in options if low <= x + min(offsets) and x + max(offsets) <= high]
    return min(inside or options, key=lambda x: (abs(x - wanted), x))


def plan_columns(channels, rows, right):
    """A metal4 column for each net with more than one track, clear of other columns and of the capacitors."""
    extents, spans, counts = {}, {}, {}
    for index, channel in enumerate(channels):
        for track in channel.tracks:
            first, last = extents.get(track.net, (index, index))
            extents[track.net] = (min(first, index), max(last, index))
            counts[track.net] = counts.get(track.net, 0) + 1
            xs = [pin.x for pin in track.pins]
            if xs:
                spans.setdefault(track.net, []).append((min(xs), max(xs)))
    needed = sorted((net for net, count in counts.items() if count > 1),
                    key=lambda net: (net not in (INPUT, SHIELD), extents[net][0] - extents[net][1], net))
    columns = []

    def blocked(first, last):
        # The capacitor's metal4 plate is wider than 3 um, so met4.5b wants 0.4 um.
        intervals = [(item.placed_outline.x1 - TRUNK_PITCH, item.placed_outline.x2 + TRUNK_PITCH)
                     for row in rows[first:last] for item in row if item.well == "cap"]
        return intervals + [(column.x - TRUNK_PITCH, column.x + TRUNK_PITCH) for column in columns
                            if column.first <= last and first <= column.last]

    for net in needed:
        first, last = extents[net]
        if net == SHIELD and INPUT in extents:
            continue
        wanted = choose_x(spans[net])
        if net != INPUT:
            x = free_x(wanted, [blocked(first, last)], TRUNK // 2, right - TRUNK // 2)
            columns.append(Column(net, x, first, last))
            continue
        # The ground column that serves every channel goes right of the input, a second one left of it.
        ground_first, ground_last = extents[SHIELD]
        ground_first, ground_last = min(first, ground_first), max(last, ground_last)
        offsets = (-TRUNK_PITCH, 0, TRUNK_PITCH)
        x = free_x(wanted, [blocked(first, last), blocked(first, last), blocked(ground_first, ground_last)],
                   TRUNK // 2, right - TRUNK // 2, offsets)
        columns += [Column(SHIELD, x + TRUNK_PITCH, ground_first, ground_last), Column(INPUT, x, first, last),
                    Column(SHIELD, x - TRUNK_PITCH, first, last)]
    return columns


def spread(channel, index, columns):
    """Horizontal extent of every track: its pins and the columns it must reach."""
    def serving(net):
        return [column for column in columns if column.net == net and column.first <= index <= column.last]

    for node in channel.nodes.values():
        for track in node.tracks:
            own = serving(track.net)
            track.reach = {own[0].x} if own else set()
        if len(node.tracks) == 3:
            guard = serving(INPUT)
            middle = node.tracks[1]
            middle.reach = {guard[0].x} if guard else set()
            for track in (node.tracks[0], node.tracks[2]):
                track.reach |= {column.x for column in serving(SHIELD)}
        for track in node.tracks:
            xs = [pin.x for pin in track.pins] + sorted(track.reach)
            track.lo, track.hi = (min(xs), max(xs)) if xs else (None, None)
        if len(node.tracks) == 3:
            middle = node.tracks[1]
            for track in (node.tracks[0], node.tracks[2]):
                xs = [x for x in (track.lo, track.hi, middle.lo - TRUNK_PITCH, middle.hi + TRUNK_PITCH) if x is not None]
                track.lo, track.hi = min(xs), max(xs)
        for track in node.tracks:
            if track.hi - track.lo < SHORTEST_TRACK:
                middle = snap((track.lo + track.hi) / 2)
                track.lo, track.hi = middle - SHORTEST_TRACK // 2, middle + SHORTEST_TRACK // 2


def assign_levels(channel):
    """Bottom up, each node on the lowest levels that are free over its span and above the nodes it must clear."""
    occupied = {}

    def span(node):
        return (min(track.lo for track in node.tracks) - OVERHANG, max(track.hi for track in node.tracks) + OVERHANG)

    def free(level, lo, hi):
        return all(hi + M3_SPACING <= other_lo or other_hi + M3_SPACING <= lo
                   for other_lo, other_hi in occupied.get(level, []))

    waiting = dict(channel.nodes)
    while waiting:
        ready = [name for name, node in waiting.items() if not node.below & waiting.keys()]
        ready.sort(key=lambda name: (span(waiting[name]), str(name)))
        for name in ready:
            node = waiting.pop(name)
            lo, hi = span(node)
            level = max((channel.nodes[other].level + len(channel.nodes[other].tracks) for other in node.below),
                        default=0)
            while not all(free(level + step, lo, hi) for step in range(len(node.tracks))):
                level += 1
            node.level = level
            for step, track in enumerate(node.tracks):
                track.level = level + step
                occupied.setdefault(level + step, []).append((lo, hi))
    channel.levels = max((node.level + len(node.tracks) for node in channel.nodes.values()), default=0)


def build(record, width):
    rows = arrange(elements(record, width), width)
    items = [item for row in rows for item in row]
    place_columns(rows)
    right = max(item.placed_outline.x2 for item in items)

    # CHANNEL PLANS
    channels = collect_pins(rows)
    for channel in channels:
        channel.nodes = plan_nodes(channel.pins, split=False)
        if not acyclic(channel.nodes):
            channel.nodes = plan_nodes(channel.pins, split=True)
    columns = plan_columns(channels, rows, right)
    for index, channel in enumerate(channels):
        spread(channel, index, columns)
        assign_levels(channel)

    # ROWS AND CHANNELS IN Y
    y = 0
    for index, channel in enumerate(channels):
        height = 2 * TRACK_MARGIN + TRACK_PITCH * channel.levels if channel.levels else 0
        if 0 < index < len(rows):
            height = max(height, clearance(rows[index - 1], rows[index]))
        first = y + (height - TRACK_PITCH * channel.levels) // 2 + TRACK_PITCH // 2
        for track in channel.tracks:
            track.y = first + track.level * TRACK_PITCH
        y += height
        if index < len(rows):
            row = rows[index]
            row_height = max(item.outline.height for item in row)
            middle = y + row_height // 2
            for item in row:
                item.origin = (item.origin[0], snap(middle - (item.outline.y1 + item.outline.y2) / 2))
            y += row_height

    # WIRES
    shapes = [shape.moved(*item.origin) for item in items for shape in item.shapes]
    for channel in channels:
        for track in channel.tracks:
            shapes.append(Shape("m3", Rect(track.lo - OVERHANG, track.y - TRACK // 2, track.hi + OVERHANG,
                                           track.y + TRACK // 2), track.net))
            shapes += drops(track)
    for column in columns:
        ys = [track.y for channel in channels[column.first:column.last + 1] for track in channel.tracks
              if track.net == column.net and track.lo <= column.x <= track.hi]
        shapes.append(Shape("m4", Rect(column.x - TRUNK // 2, min(ys) - TRUNK // 2, column.x + TRUNK // 2,
                                       max(ys) + TRUNK // 2), column.net))
        shapes += [Shape("via3", Rect.centred(column.x, y, VIA3, VIA3), column.net) for y in ys]

    # GUARD DROPS
    unguarded = []
    for channel in channels:
        for node in channel.nodes.values():
            if len(node.tracks) != 3:
                continue
            lower, middle, upper = node.tracks
            for pin in middle.pins:
                # input pins that share a via2 are guarded as one
                group = [other.x for other in middle.pins if near(other.x, pin.x)]
                shield = lower if pin.rising else upper
                if guards(shapes, (min(group), max(group)), pin.y, shield.y, middle.y, pin.rising) < 2:
                    unguarded.append((pin.x, pin.y))

    # NET NAMES
    labels = []
    for net in sorted({track.net for channel in channels for track in channel.tracks}):
        track = max((track for channel in channels for track in channel.tracks if track.net == net),
                    key=lambda track: (track.hi - track.lo, -track.y))
        labels.append(Label(net, "m3", Rect.centred(snap((track.lo + track.hi) / 2), track.y, LABEL, LABEL),
                            net in record["ports"]))
    ports = list(record["ports"])
    labels.sort(key=lambda label: (ports.index(label.text) if label.port else len(ports), label.text))
    missing = set(ports) - {label.text for label in labels}
    if missing:
        raise LayoutError(f"ports without a routed net: {', '.join(sorted(missing))}")

    box = items[0].placed_outline
    for item in items:
        box = box.union(item.placed_outline)
    for shape in shapes:
        box = box.union(shape.rect)
    return Layout(record["cell"], items, shapes, labels, box, unguarded)


def drops(track):
    """Metal2 from each pin to the track, with one via2 for pins that come too close to have their own."""
    shapes = []
    pins = sorted(track.pins, key=lambda pin: pin.x)
    cluster = []
    for pin in pins + [None]:
        if cluster and (pin is None or not near(pin.x, cluster[-1].x)):
            lo, hi = cluster[0].x, cluster[-1].x
            shapes.append(Shape("via2", Rect.centred(lo, track.y, VIA2, VIA2), track.net))
            if hi > lo:
                shapes.append(Shape("m2", Rect(lo - STUB // 2, track.y - OVERHANG, hi + STUB // 2, track.y + OVERHANG),
                                    track.net))
            cluster = []
        if pin is None:
            break
        cluster.append(pin)
        if pin.rising:
            wire = Rect(pin.x - STUB // 2, pin.y, pin.x + STUB // 2, track.y + OVERHANG)
        else:
            wire = Rect(pin.x - STUB // 2, track.y - OVERHANG, pin.x + STUB // 2, pin.y)
        shapes.append(Shape("m2", wire, track.net))
    return shapes


def guards(shapes, span, start_y, shield_y, input_y, rising):
    """Ground drops on both sides of an input drop, where metal2 of other nets leaves room."""
    others = [shape.rect for shape in shapes if shape.layer == "m2" and shape.net != SHIELD]
    added = 0
    for side, x in zip((-1, 1), span):
        centre = x + side * GUARD_OFFSET
        if rising:
            wire = Rect(centre - STUB // 2, start_y, centre + STUB // 2, input_y + TRACK // 2)
        else:
            wire = Rect(centre - STUB // 2, input_y - TRACK // 2, centre + STUB // 2, start_y)
        if any(wire.spacing(other) < M2_SPACING for other in others):
            continue
        shapes += [Shape("m2", wire, SHIELD), Shape("via2", Rect.centred(centre, shield_y, VIA2, VIA2), SHIELD)]
        added += 1
    return added


def best(record, widths=None):
    """The row width that gives the smallest bounding box."""
    widest = max(item.outline.width for item in elements(record, 0))
    total = sum(item.outline.width for item in elements(record))
    layouts = [build(record, width) for width in widths or range(widest, total + 1, 2000)]
    return min(layouts, key=lambda layout: (layout.box.width * layout.box.height, layout.box.width))
