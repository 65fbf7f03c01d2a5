from dataclasses import dataclass, field

from .devices import MOS_KINDS, RES_KINDS, STUB, VIA2, check_names, element, resistors
from .geometry import Label, LayoutError, Rect, Shape, snap

INPUT = "in"
SHIELD = "vss"


def quiet_nets(record):
    """Nets that run between ground wires: the input, and any the record lists under shielded."""
    return tuple(dict.fromkeys([INPUT, *record.get("shielded", [])]))


def short_nets(record):
    """Nets whose capacitance sets a pole, which the record lists under short."""
    return tuple(record.get("short", []))

# RULES
M2_SPACING = 140
M3_SPACING = 300
M4_SPACING = 300
WELL_SPACING = 1270  # nwell.2a, between wells on different nets
CAP_CLEARANCE = 1500

# CHANNELS AND TRUNKS
TRACK = 340  # metal3, so that a via2 needs no pad
TRACK_PITCH = TRACK + M3_SPACING
TRACK_MARGIN = M3_SPACING - (TRACK_PITCH - TRACK) // 2  # beside capacitors, whose metal3 may reach the outline
TRUNK = 340  # metal4, so that a via3 needs no pad
TRUNK_PITCH = TRUNK + M4_SPACING
VIA3 = 320
OVERHANG = VIA2 // 2 + 50  # metal past a via2 centre at a wire's end
DROP_CLEARANCE = STUB + M2_SPACING  # centre to centre, drops of two nets that meet in y
GUARD_OFFSET = STUB + 160  # centre to centre, drop to guard drop
PAD_INSET = 85  # a ring's body via reaches this far inside the outline in metal2
SHORTEST_TRACK = 1000  # a lone pin still gets room for its label
SHORT_WEIGHT = 2  # tracks a short net's trunk costs for each channel it crosses
CHANNEL_GUESS = 2000  # a typical channel, to size the rows beside the tall capacitors
LABEL = 300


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
    reach: set = field(default_factory=set)  # trunks of its net that the track must cross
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


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)
    levels: int = 0

    @property
    def tracks(self):
        return [track for node in self.nodes.values() for track in node.tracks]


@dataclass
class Trunk:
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


def pack(items, width, narrow=0, count=0):
    """First fit by height, with up to count rows of the narrow width that go beside the tall capacitors."""
    beside, rest = [], []
    for item in sorted(items, key=lambda item: (-item.outline.height, -item.outline.width, item.index)):
        for row, limit in [(row, narrow) for row in beside] + [(row, width) for row in rest]:
            if row_width(row_order(row + [item])) <= limit:
                row.append(item)
                break
        else:
            if len(beside) < count and item.outline.width <= narrow:
                beside.append([item])
            else:
                rest.append([item])
    return [row_order(row) for row in beside], [row_order(row) for row in rest]


def tall_caps(items):
    """Capacitors taller than every other element. They stand side by side at the lower right."""
    heights = [item.outline.height for item in items if item.well != "cap"]
    return [item for item in items if item.well == "cap" and heights and item.outline.height > max(heights)]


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
        while group[-1]["name"] in following:
            group.append(following[group[-1]["name"]])
        groups.append(group)
    # a closed ring has no first member, so each of its resistors stands alone
    grouped = {device["name"] for group in groups for device in group}
    return groups + [[device] for device in members if device["name"] not in grouped]


def pieces(device, width, quiet=(INPUT,)):
    """Split a transistor wider than a row into gencells of nearly equal finger counts."""
    whole = element(device, quiet=quiet)
    fingers = device.get("fingers", 1)
    if width is None or whole.outline.width <= width or fingers == 1:
        return [whole]
    for count in range(2, fingers + 1):
        parts = []
        for part in range(count):
            share = dict(device, name=f"{device['name']}_{part}", fingers=fingers // count + (part < fingers % count))
            parts.append(element(share, quiet=quiet))
        if max(item.outline.width for item in parts) <= width:
            return parts
    return parts


def elements(record, width=None):
    quiet = quiet_nets(record)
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
            made = pieces(device, width, quiet)
        else:
            made = [element(device, quiet=quiet)]
        for item in made:
            item.index = index
            items.append(item)
    names = [item.name for item in items]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LayoutError(f"two instances would be named {', '.join(repeated)}")
    return items


def facing(row, flipped):
    """Nets that a row sends into the channel below it and into the one above it."""
    below, above = set(), set()
    for item in row:
        for terminal in item.terminals:
            up = terminal.up != (flipped and item.well != "cap")
            (above if up else below).add(terminal.net)
    return below, above


def channel_cost(rows, flips, quiet=(INPUT,), short=()):
    """Tracks that the channels would need if every net took one, a shielded net three, and a short net's
    trunk SHORT_WEIGHT more for each channel it crosses."""
    sides = [facing(row, flipped) for row, flipped in zip(rows, flips)]
    total = 0
    reach = {}
    for index in range(len(rows) + 1):
        nets = (sides[index - 1][1] if index else set()) | (sides[index][0] if index < len(rows) else set())
        total += len(nets) + 2 * len(nets & set(quiet))
        for net in nets & set(short):
            first, last = reach.get(net, (index, index))
            reach[net] = (min(first, index), max(last, index))
    return total + SHORT_WEIGHT * sum(last - first for first, last in reach.values())


def arrange(items, width, tall, quiet=(INPUT,), short=()):
    """Rows from bottom to top, in the order and orientation that need fewest tracks, and how many lie beside tall.

    A mirrored row sends its gates down and its drains, sources and bodies up, so that facing rows can share tracks.
    Capacitors are never mirrored.
    """
    beside, rows = pack(items, width)
    if tall:
        narrow = width - sum(item.outline.width + CAP_CLEARANCE for item in tall)
        height = max(item.outline.height for item in tall)
        for count in range(1, len(items) + 1):
            beside, rows = pack(items, width, narrow, count)
            if len(beside) < count or sum(max(item.outline.height for item in row) + CHANNEL_GUESS
                                          for row in beside) >= height:
                break
        beside = beside or [[]]
    fixed = len(beside)
    rows = beside + rows
    flips = [index % 2 == 1 for index in range(len(rows))]
    cost = channel_cost(rows, flips, quiet, short)
    improved = True
    while improved:
        improved = False
        # rows beside the tall capacitors stay at the bottom
        groups = [range(0, fixed), range(fixed, len(rows))]
        moves = [("flip", index, None) for index in range(len(rows))]
        moves += [("swap", a, b) for group in groups for a in group for b in group if a < b]
        moves += [("move", a, b) for group in groups for a in group for b in group if a != b]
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
            trial = channel_cost(trial_rows, trial_flips, quiet, short)
            if trial < cost:
                rows, flips, cost, improved = trial_rows, trial_flips, trial, True
    rows = [[item.mirrored() if flipped and item.well != "cap" else item for item in row]
            for row, flipped in zip(rows, flips)]
    return rows, fixed if tall else 0


def place_in_rows(rows, tall, beside):
    for row in rows:
        x = 0
        placed = [item for item in row if item not in tall]
        for position, item in enumerate(placed):
            if position:
                x += gap(placed[position - 1], item)
            item.origin = (x - item.outline.x1, 0)
            x += item.outline.width
    x = max((item.placed_outline.x2 for row in rows[:beside] for item in row if item not in tall), default=None)
    for item in tall:
        x = 0 if x is None else x + CAP_CLEARANCE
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


def guarded_spans(pins, quiet=(INPUT,)):
    """For each pin of a shielded net, the run of its net's pins too close for a guard drop between them."""
    inputs = sorted((pin for pin in pins if pin.net in quiet), key=lambda pin: (pin.net, pin.x))
    runs = []
    for pin in inputs:
        if runs and runs[-1][-1].net == pin.net and pin.x - runs[-1][-1].x < 2 * GUARD_OFFSET:
            runs[-1].append(pin)
        else:
            runs.append([pin])
    return {id(pin): (run[0].x, run[-1].x) for run in runs for pin in run}


def plan_nodes(pins, split, quiet=(INPUT,), ground=0):
    """Group a channel's pins into nodes, and say which nodes must lie below which.

    A rising drop must end on a lower track than any falling drop of another net beside it. A shielded net
    runs between two ground tracks, and the channel's ground pins land on one such pair, the ground'th of
    those present (or on tracks of their own if there is none): rising ones on the lower track, falling
    ones on the upper. With split set, every rising net lies below every falling one, which can't form a
    loop while one shielded net is present.
    """
    present = [net for net in quiet if any(pin.net == net for pin in pins)]
    holder = present[ground] if ground < len(present) else None

    def key(pin):
        if pin.net in present:
            return pin.net
        if holder and pin.net == SHIELD:
            return holder
        return (pin.net, pin.rising) if split else pin.net

    nodes = {net: Node([Track(SHIELD), Track(net), Track(SHIELD)]) for net in present}
    for pin in pins:
        name = key(pin)
        if name in nodes and name in present:
            nodes[name].tracks[1 if pin.net == name else 0 if pin.rising else 2].pins.append(pin)
        else:
            nodes.setdefault(name, Node([Track(pin.net)])).tracks[0].pins.append(pin)

    rising = [pin for pin in pins if pin.rising]
    falling = [pin for pin in pins if not pin.rising]
    for low in rising:
        for high in falling:
            if key(low) != key(high) and near(low.x, high.x):
                nodes[key(high)].below.add(key(low))

    # GUARD ROOM
    # A guard drop runs from the shielded pin's row to its track, like a drop of the shield block.
    spans = guarded_spans(pins, present)
    for pin in pins:
        if pin.net not in present:
            continue
        for side, edge in zip((-1, 1), spans[id(pin)]):
            x = edge + side * GUARD_OFFSET
            for other in falling if pin.rising else rising:
                if key(other) != pin.net and near(other.x, x):
                    if pin.rising:
                        nodes[key(other)].below.add(pin.net)
                    else:
                        nodes[pin.net].below.add(key(other))

    if split:
        lower = {name for name in nodes if name not in present and name[1]}
        for name, node in nodes.items():
            if name in present:
                node.below |= lower
            elif name not in lower:
                node.below |= lower | set(present)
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
    """The x that adds least metal3 to reach a trunk from every span."""
    candidates = sorted({edge for span in spans for edge in span})
    return min(candidates, key=lambda x: (sum(max(lo - x, 0, x - hi) for lo, hi in spans), x))


def free_x(wanted, blocked, low, high, offsets=(0,)):
    """The x nearest to wanted that leaves a trunk at every offset from it out of the blocked open intervals.

    blocked gives the intervals for each offset. Inside [low, high] where that can be.
    """
    points = {snap(wanted)}
    for offset, intervals in zip(offsets, blocked):
        points |= {edge - offset for interval in intervals for edge in interval}
    options = [x for x in points if all(not lo < x + offset < hi for offset, intervals in zip(offsets, blocked)
                                        for lo, hi in intervals)]
    inside = [x for x in options if low <= x + min(offsets) and x + max(offsets) <= high]
    return min(inside or options, key=lambda x: (abs(x - wanted), x))


def plan_trunks(channels, rows, right, tall, beside, quiet=(INPUT,)):
    """A metal4 trunk for each net with more than one track, clear of other trunks and of the capacitors."""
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
                    key=lambda net: (net not in (*quiet, SHIELD), extents[net][0] - extents[net][1], net))
    trunks = []
    grounded = False

    def blocked(first, last):
        # The capacitor's metal4 plate is wider than 3 um, so met4.5b wants 0.4 um.
        caps = [item for row in rows[first:last] for item in row if item.well == "cap"]
        intervals = [(item.placed_outline.x1 - TRUNK_PITCH, item.placed_outline.x2 + TRUNK_PITCH) for item in caps]
        if first < beside and last > 0:
            # A track beside the tall capacitors runs to its trunk in metal3, so the trunk stays left of their
            # bottom plates.
            intervals.append((min(item.placed_outline.x1 for item in tall) - TRUNK_PITCH, right + TRUNK_PITCH))
        return intervals + [(trunk.x - TRUNK_PITCH, trunk.x + TRUNK_PITCH) for trunk in trunks
                            if trunk.first <= last and first <= trunk.last]

    for net in needed:
        first, last = extents[net]
        if net == SHIELD and any(name in needed for name in quiet):
            continue
        wanted = choose_x(spans.get(net) or [(right, right)])
        if net not in quiet:
            x = free_x(wanted, [blocked(first, last)], TRUNK // 2, right - TRUNK // 2)
            trunks.append(Trunk(net, x, first, last))
            continue
        # The first shielded net takes the ground trunk that serves every channel on its right, and each
        # shielded net a ground trunk of its own span on its left.
        ground_first, ground_last = first, last
        if not grounded:
            ground_first, ground_last = extents[SHIELD]
            ground_first, ground_last = min(first, ground_first), max(last, ground_last)
            grounded = True
        offsets = (-TRUNK_PITCH, 0, TRUNK_PITCH)
        x = free_x(wanted, [blocked(first, last), blocked(first, last), blocked(ground_first, ground_last)],
                   TRUNK // 2, right - TRUNK // 2, offsets)
        trunks += [Trunk(SHIELD, x + TRUNK_PITCH, ground_first, ground_last), Trunk(net, x, first, last),
                    Trunk(SHIELD, x - TRUNK_PITCH, first, last)]
    return trunks


def spread(channel, index, trunks):
    """Horizontal extent of every track: its pins and the trunks it must reach."""
    def serving(net):
        return [trunk.x for trunk in trunks if trunk.net == net and trunk.first <= index <= trunk.last]

    def extent(track, extra=()):
        xs = [pin.x for pin in track.pins] + sorted(track.reach) + list(extra)
        lo, hi = min(xs), max(xs)
        if hi - lo < SHORTEST_TRACK:
            middle = snap((lo + hi) / 2)
            lo, hi = middle - SHORTEST_TRACK // 2, middle + SHORTEST_TRACK // 2
        return lo, hi

    for node in channel.nodes.values():
        for track in node.tracks:
            track.reach = set(serving(track.net)[:1])
        if len(node.tracks) == 1:
            node.tracks[0].lo, node.tracks[0].hi = extent(node.tracks[0])
            continue
        # the shields reach past both ends of the input track and cross every ground trunk here
        lower, middle, upper = node.tracks
        middle.lo, middle.hi = extent(middle)
        for shield in (lower, upper):
            shield.reach = set(serving(SHIELD))
            shield.lo, shield.hi = extent(shield, (middle.lo - TRUNK_PITCH, middle.hi + TRUNK_PITCH))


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
        if not ready:
            raise LayoutError(f"tracks of {', '.join(sorted(map(str, waiting)))} must each lie below another")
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


def margin(row):
    """Room between a row's outlines and the nearest track slot, which may be negative.

    Beside capacitors the track's metal3 keeps met3.2 from the outline. Elsewhere only metal2 matters, and the
    via2 at the track keeps met2.2 from the body via pads that reach inside the outline.
    """
    if any(item.well == "cap" for item in row):
        return TRACK_MARGIN
    return OVERHANG + M2_SPACING - PAD_INSET - TRACK_PITCH // 2


def build(record, width):
    quiet = quiet_nets(record)
    items = elements(record, width)
    tall = tall_caps(items)
    rows, beside = arrange([item for item in items if item not in tall], width, tall, quiet, short_nets(record))
    rows[0] += tall
    items = [item for row in rows for item in row]
    place_in_rows(rows, tall, beside)
    right = max(item.placed_outline.x2 for item in items)

    # CHANNEL PLANS
    # With two shielded nets in a channel, the ground pins may have to go to the other one's shields, or to
    # tracks of their own, before the order of the tracks is free of loops.
    channels = collect_pins(rows)
    for channel in channels:
        plans = (plan_nodes(channel.pins, split, quiet, ground) for split in (False, True)
                 for ground in range(len(quiet) + 1))
        channel.nodes = next((nodes for nodes in plans if acyclic(nodes)), None)
        if channel.nodes is None:
            channel.nodes = plan_nodes(channel.pins, True, quiet)
    trunks = plan_trunks(channels, rows, right, tall, beside, quiet)
    for index, channel in enumerate(channels):
        spread(channel, index, trunks)
        assign_levels(channel)

    # ROWS AND CHANNELS IN Y
    y = 0
    top = 0  # of the tall capacitors
    for index, channel in enumerate(channels):
        if tall and index == beside:
            y = max(y, top)
        below = margin([item for item in rows[index - 1] if item not in tall]) if index else 0
        if tall and index == beside:
            # the first tracks above the tall capacitors must clear their plates like tracks beside one
            below = max(below, TRACK_MARGIN)
        above = margin(rows[index]) if index < len(rows) else 0
        tracks = below + above + TRACK_PITCH * channel.levels if channel.levels else 0
        height = max(tracks, clearance(rows[index - 1], rows[index]) if 0 < index < len(rows) else 0)
        if tall and index == beside:
            height = max(height, CAP_CLEARANCE)
        first = y + below + (height - tracks) // 2 + TRACK_PITCH // 2
        for track in channel.tracks:
            track.y = first + track.level * TRACK_PITCH
        y += height
        if index < len(rows):
            row = [item for item in rows[index] if item not in tall]
            row_height = max((item.outline.height for item in row), default=0)
            middle = y + row_height // 2
            for item in row:
                item.origin = (item.origin[0], snap(middle - (item.outline.y1 + item.outline.y2) / 2))
            if index == 0:
                for item in tall:
                    item.origin = (item.origin[0], y - item.outline.y1)
                    top = max(top, item.placed_outline.y2)
            y += row_height

    # WIRES
    shapes = [shape.moved(*item.origin) for item in items for shape in item.shapes]
    for channel in channels:
        for track in channel.tracks:
            shapes.append(Shape("m3", Rect(track.lo - OVERHANG, track.y - TRACK // 2, track.hi + OVERHANG,
                                           track.y + TRACK // 2), track.net))
            shapes += drops(track)
    for trunk in trunks:
        ys = [track.y for channel in channels[trunk.first:trunk.last + 1] for track in channel.tracks
              if track.net == trunk.net and track.lo <= trunk.x <= track.hi]
        shapes.append(Shape("m4", Rect(trunk.x - TRUNK // 2, min(ys) - TRUNK // 2, trunk.x + TRUNK // 2,
                                       max(ys) + TRUNK // 2), trunk.net))
        shapes += [Shape("via3", Rect.centred(trunk.x, y, VIA3, VIA3), trunk.net) for y in ys]

    # GUARD DROPS
    unguarded = []
    for channel in channels:
        for node in channel.nodes.values():
            if len(node.tracks) != 3:
                continue
            lower, middle, upper = node.tracks
            spans = guarded_spans(middle.pins, quiet)
            for pin in middle.pins:
                shield = lower if pin.rising else upper
                if guards(shapes, spans[id(pin)], pin.y, shield.y, middle.y, pin.rising) < 2:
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
    """The row width that gives the smallest bounding box, tried from the widest element to twice a square's side."""
    widest = max(item.outline.width for item in elements(record, 0))
    side = sum(item.outline.width * item.outline.height for item in elements(record)) ** 0.5
    layouts = [build(record, width) for width in widths or range(widest, max(widest, round(2 * side)) + 1, 1000)]
    return min(layouts, key=lambda layout: (layout.box.width * layout.box.height, layout.box.width))
