import re
from dataclasses import dataclass, field, replace

from .geometry import LayoutError, Rect, Shape, nm

KIT_PREFIX = "sky130_fd_pr__"
TERMINALS = ("d", "g", "s", "b", "top", "bottom", "r0", "r1")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# KIT GENERATOR RULES
# These restate sky130::ruleset and the *_draw procs in sky130A.tcl. The Tcl compares every placed
# instance with the outline computed from them, so a kit that draws differently stops the build.
CONTACT = 170
DIFF_SURROUND = 60
DIFF_EXTENSION = 290
POLY_SURROUND = 80
SUB_SURROUND = 180
M1_STRIP = 230  # mcon 170 grown by 30 each side
M1_BAR_MIN = 400  # a single 0.36 um gate pad misses met1.6, so the straps are never shorter

MOS_KINDS = {
    # type: (well, gate_to_polycont, diff_tap_space, diff_gate_space, min_effl, min_allc, ring_surround, lmin)
    "pfet_01v8_lvt": ("p", 320, 280, 200, 185, 260, 0, 350),
    "pfet_01v8": ("p", 320, 280, 200, 185, 260, 0, 150),
    "nfet_01v8_lvt": ("n", 275, 280, 200, 185, 260, 0, 150),
    "nfet_01v8": ("n", 275, 280, 200, 185, 260, 0, 150),
    "nfet_03v3_nvt": ("hv", 275, 380, 380, 0, 0, 60, 500),
}
CAP_KINDS = ("cap_mim_m3_1",)
RES_KINDS = ("res_high_po_0p35",)
WMIN = 420

# ROUTING CONTACTS
VIA1 = 260
VIA2 = 280
STUB = 280  # metal2 drop from a terminal to its channel track
STUB_OVERHANG = 50

# HIGH-R POLY RULES
# These restate sky130::sky130_fd_pr__res_high_po_0p35_draw and res_draw. Lengths along a body are
# measured from the guard ring centre line.
RES_WIDTH = 350
RES_PITCH = 830  # width plus res_spacing
RES_LMIN = 500
RES_L_DELTA = -80  # l_delta, added to the drawn body at each end
RES_END = 2160  # res_to_endcont plus the poly past the end contact centre
RES_RING_SPACE = 480  # res_diff_spacing and end_spacing
RES_CONTACT = 740  # ring centre line to the first body centre, and to each end contact centre
RES_HEAD = (595, 2700)  # metal1 over an end contact
RES_HEAD_WIDTH = 250
RES_TERMINAL = (775, 2520)  # outer and inner via1 on a head

# MIM RULES
CAPM_MIN = 1000  # capm.1
CAPM_CONTACT_INSET = 80  # capm.4
CAPM_M3_SURROUND = 140  # capm.3
PAD_CLEARANCE = 1430  # capm.11 asks 1.34 um from the top plate's metal3 pad
PAD = 420
PLATE_KEEPOUT = 900  # capm.2b asks 1.2 um to other metal3, and tracks keep met3.2 from the outline already


@dataclass
class Terminal:
    net: str
    x: int
    y: int  # where the metal2 drop starts, relative to the element's origin
    up: bool


@dataclass
class Element:
    name: str
    type: str
    well: str
    outline: Rect  # relative to the origin, wells included
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    origin: tuple = (0, 0)
    ring: tuple = None  # guard ring centre line, which the kit places by its lower left corner
    gencell: dict = None
    index: int = 0
    body: str = None  # net of the well or substrate under the ring
    turned: bool = False  # rotated a quarter turn clockwise after the kit draws it
    flipped: bool = False  # terminals mirrored to the other side, the kit cell kept as drawn

    def nets(self):
        return {terminal.net for terminal in self.terminals}

    @property
    def placed_outline(self):
        return self.outline.moved(*self.origin)

    def mirrored(self):
        """The same element with its own wiring mirrored top to bottom.

        The kit cells are symmetric about their centre line apart from the ring's via side, which the Tcl swaps.
        """
        if self.well == "cap":
            raise LayoutError(f"{self.name}: capacitors keep their pads below")
        shapes = [Shape(shape.layer, Rect(shape.rect.x1, -shape.rect.y2, shape.rect.x2, -shape.rect.y1), shape.net)
                  for shape in self.shapes]
        terminals = [Terminal(terminal.net, terminal.x, -terminal.y, not terminal.up) for terminal in self.terminals]
        outline = Rect(self.outline.x1, -self.outline.y2, self.outline.x2, -self.outline.y1)
        return replace(self, outline=outline, shapes=shapes, terminals=terminals, flipped=not self.flipped)


def via(layer, size, lower, upper, x, y, lower_grow, upper_grow, net):
    """A contact square with its two metals grown past it as the surround rules want."""
    cut = Rect.centred(x, y, size, size)
    metals = [Shape(metal, Rect(cut.x1 - dx, cut.y1 - dy, cut.x2 + dx, cut.y2 + dy), net)
              for metal, (dx, dy) in ((lower, lower_grow), (upper, upper_grow))]
    return metals + [Shape(layer, cut, net)]


def mos(device, quiet=()):
    kind = device["type"]
    well, gate_to_polycont, diff_tap_space, diff_gate_space, min_effl, min_allc, ring_surround, lmin = MOS_KINDS[kind]
    name = device["name"]
    w, l, fingers = nm(device["w"]), nm(device["l"]), device.get("fingers", 1)
    if w < WMIN or l < lmin:
        raise LayoutError(f"{name}: w {device['w']} or l {device['l']} is below the kit's minimum for {kind}")
    if w % 10 or l % 10:
        raise LayoutError(f"{name}: w and l must be multiples of 0.01 um so that the fingers stay on grid")
    if fingers > 1 and (l < min_effl or l < min_allc):
        raise LayoutError(f"{name}: fingers shorter than {max(min_effl, min_allc) / 1000} um get staggered gate contacts")

    # finger pitch and ring, as sky130::mos_draw computes them
    pitch = l + 2 * DIFF_EXTENSION - 2 * DIFF_SURROUND - CONTACT
    core_x = (fingers - 1) * pitch + l + 2 * DIFF_EXTENSION
    core_y = w + 2 * (gate_to_polycont + CONTACT // 2 + POLY_SURROUND)
    ring_x = core_x + 2 * (diff_tap_space + DIFF_SURROUND) + CONTACT
    ring_y = core_y + 2 * (diff_gate_space + DIFF_SURROUND) + CONTACT
    half_x, half_y = ring_x // 2, ring_y // 2
    edge = CONTACT // 2 + ring_surround + SUB_SURROUND
    element = Element(name, kind, well, Rect(-half_x - edge, -half_y - edge, half_x + edge, half_y + edge),
                      ring=(ring_x, ring_y), gencell={"w": device["w"], "l": device["l"], "nf": fingers},
                      body=device["b"])

    # source and drain strips, drains on the even ones
    # The vias sit at the foot of each strip, which keeps their metal2 clear of the gate via when w is small.
    foot = -w // 2 + VIA1 // 2 + 50
    strips = [device["d"] if strip % 2 == 0 else device["s"] for strip in range(fingers + 1)]
    for strip, net in enumerate(strips):
        x = (2 * strip - fingers) * pitch // 2
        element.shapes += via("via1", VIA1, "m1", "m2", x, foot, (0, 50), (10, 50), net)
        element.terminals.append(Terminal(net, x, foot + VIA1 // 2 + STUB_OVERHANG, False))

    # gate straps, top and bottom
    gate_y = w // 2 + gate_to_polycont
    pad = max(l - 2 * POLY_SURROUND, CONTACT) + 120
    first = (1 - fingers) * pitch // 2
    last = (fingers - 1) * pitch // 2
    reach = max((last - first + pad) // 2, M1_BAR_MIN // 2)
    for y in (gate_y, -gate_y):
        element.shapes.append(Shape("m1", Rect(-reach, y - M1_STRIP // 2, reach, y + M1_STRIP // 2), device["g"]))
    gate_x = (2 * (fingers // 2) + 1 - fingers) * pitch // 2
    element.shapes += via("via1", VIA1, "m1", "m2", gate_x, gate_y, (50, 0), (10, 50), device["g"])
    element.terminals.append(Terminal(device["g"], gate_x, gate_y - VIA1 // 2 - STUB_OVERHANG, True))

    # body, on the ring's bottom metal1
    # The right corner is taken when the left strip carries a quiet net, to leave room for its guard drops.
    corner = half_x if strips[0] in quiet and strips[-1] not in quiet else -half_x
    element.shapes += via("via1", VIA1, "m1", "m2", corner, -half_y, (0, 50), (10, 50), device["b"])
    element.terminals.append(Terminal(device["b"], corner, -half_y + VIA1 // 2 + STUB_OVERHANG, False))
    return element


def mim(device):
    name = device["name"]
    width, length = nm(device["w"]), nm(device["l"])
    if min(width, length) < CAPM_MIN:
        raise LayoutError(f"{name}: MIM sides must be at least {CAPM_MIN / 1000} um (capm.1)")
    if width % 10 or length % 10:
        raise LayoutError(f"{name}: MIM sides must be multiples of 0.01 um")
    element = Element(name, device["type"], "cap",
                      Rect(-PAD_CLEARANCE - PAD - 10, -500 - PLATE_KEEPOUT, width + CAPM_M3_SURROUND,
                           length + CAPM_M3_SURROUND + PLATE_KEEPOUT))
    inset = CAPM_CONTACT_INSET
    top, bottom = device["top"], device["bottom"]
    element.shapes += [
        Shape("m3", Rect(-CAPM_M3_SURROUND, -500, width + CAPM_M3_SURROUND, length + CAPM_M3_SURROUND), bottom),
        Shape("mimcap", Rect(0, 0, width, length), top),
        Shape("m4", Rect(0, 0, width, length), top),
        Shape("mimcc", Rect(inset, inset, width - inset, length - inset), top),
    ]

    # top plate, through metal4 to a pad clear of the capm
    pad_x = -PAD_CLEARANCE - PAD // 2
    element.shapes += [Shape("m4", Rect(pad_x - PAD // 2 - 10, 50, 0, 470), top),
                       Shape("m3", Rect(pad_x - PAD // 2, -550, pad_x + PAD // 2, 470), top),
                       Shape("via3", Rect.centred(pad_x, 260, 320, 320), top)]
    element.shapes += via("via2", VIA2, "m2", "m3", pad_x, -360, (0, 50), (25, 25), top)
    element.terminals.append(Terminal(top, pad_x, -360 + VIA2 // 2 + STUB_OVERHANG, False))

    # bottom plate, from a tab below the capm
    element.shapes += via("via2", VIA2, "m2", "m3", width // 2, -310, (0, 50), (25, 25), bottom)
    element.terminals.append(Terminal(bottom, width // 2, -310 + VIA2 // 2 + STUB_OVERHANG, False))
    return element


def resistors(chain):
    """One kit gencell for a chain of equal high-R poly resistors, drawn side by side and joined in metal1.

    The kit draws the bodies upright, and the instance is then turned a quarter clockwise, so the first
    body lies on top and the kit's lower ends face left. Joints alternate between the right and the left ends.
    """
    first, last = chain[0], chain[-1]
    kind, count = first["type"], len(chain)
    length = nm(first["l"])
    for device in chain:
        if "w" in device and nm(device["w"]) != RES_WIDTH:
            raise LayoutError(f"{device['name']}: {kind} is drawn only at w {RES_WIDTH / 1000} um")
    if length < RES_LMIN:
        raise LayoutError(f"{first['name']}: l {first['l']} is below the kit's minimum of {RES_LMIN / 1000} um")
    if length % 10:
        raise LayoutError(f"{first['name']}: l must be a multiple of 0.01 um")

    ring_x = length + 2 * RES_L_DELTA + 2 * RES_END + 2 * RES_RING_SPACE + CONTACT
    ring_y = (count - 1) * RES_PITCH + RES_WIDTH + 2 * RES_RING_SPACE + CONTACT
    half_x, half_y = ring_x // 2, ring_y // 2
    edge = CONTACT // 2 + SUB_SURROUND
    name = first["name"] if count == 1 else f"{first['name']}_{last['name']}"
    element = Element(name, kind, "r", Rect(-half_x - edge, -half_y - edge, half_x + edge, half_y + edge),
                      ring=(ring_x, ring_y), gencell={"w": RES_WIDTH / 1000, "l": first["l"], "nx": count},
                      body=first["b"], turned=True)

    # heads and joints
    def centre(index):
        return half_y - RES_CONTACT - index * RES_PITCH

    def head(index, side):
        lo, hi = RES_HEAD
        x1, x2 = (-half_x + lo, -half_x + hi) if side < 0 else (half_x - hi, half_x - lo)
        y = centre(index)
        return Rect(x1, y - RES_HEAD_WIDTH // 2, x2, y + RES_HEAD_WIDTH // 2)

    for index in range(count - 1):
        side = 1 if index % 2 == 0 else -1
        upper, lower = head(index, side), head(index + 1, side)
        element.shapes.append(Shape("m1", Rect(upper.x1, lower.y1, upper.x2, upper.y2), chain[index]["r1"]))

    # ends of the chain, both dropping to the channel below
    ends = [(first["r0"], -half_x + RES_TERMINAL[1], centre(0))]
    if count % 2:
        ends.append((last["r1"], half_x - RES_TERMINAL[0], centre(count - 1)))
    else:
        ends.append((last["r1"], -half_x + RES_TERMINAL[0], centre(count - 1)))
    for net, x, y in ends:
        element.shapes += via("via1", VIA1, "m1", "m2", x, y, (50, 0), (50, 10), net)
        element.terminals.append(Terminal(net, x, y + VIA1 // 2 + STUB_OVERHANG, False))

    # substrate, on the left side of the ring, which carries the kit's bottom metal1
    element.shapes += via("via1", VIA1, "m1", "m2", -half_x, -half_y, (0, 50), (10, 50), first["b"])
    element.terminals.append(Terminal(first["b"], -half_x, -half_y + VIA1 // 2 + STUB_OVERHANG, False))
    return element


def check_names(device):
    names = [device.get("name", "")] + [device[key] for key in TERMINALS if key in device]
    for name in names:
        if not NAME.match(str(name)):
            raise LayoutError(f"{device.get('name', '?')}: '{name}' can't name a Magic instance or label")


def element(device, quiet=()):
    kind = device.get("type", "")
    check_names(device)
    if kind in MOS_KINDS:
        return mos(device, quiet)
    if kind in CAP_KINDS:
        return mim(device)
    if kind in RES_KINDS:
        return resistors([device])
    raise LayoutError(f"{device.get('name', '?')}: no layout for device type '{kind}'")
