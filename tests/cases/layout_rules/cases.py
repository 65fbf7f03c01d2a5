INPUT_NFET = {"name": "mni", "type": "nfet_01v8_lvt", "d": "nc", "g": "in", "s": "vss", "b": "vss", "w": 1,
              "l": 0.15, "fingers": 2}


def record(devices=()):
    return {"cell": "top", "ports": ["in", "vss"], "shielded": [], "devices": list(devices)}


def contacts(x1, y1, x2, y2, skip=None):
    """Licon squares at a 0.34 um pitch along one ring side, leaving out those that touch skip (y1, y2)."""
    cuts = []
    horizontal = x2 - x1 > y2 - y1
    start, stop = (x1, x2) if horizontal else (y1, y2)
    for position in range(start + 300, stop - 300, 340):
        cut = (position, y1, position + 170, y1 + 170) if horizontal else (x1, position, x1 + 170, position + 170)
        if skip and not horizontal and cut[3] > skip[0] and cut[1] < skip[1]:
            continue
        cuts.append(("licon", *cut))
    return cuts


def ring(gap=None):
    """Two nfet fingers gated by in, inside a p+ tap ring on vss whose left side is cut by gap nm."""
    device = [("diff", 1000, 1000, 3000, 2000), ("poly", 1500, 800, 1650, 2300), ("poly", 2300, 800, 2450, 2300),
              ("psdm", -50, -50, 4050, 3050),
              ("licon", 1490, 2100, 1660, 2270), ("li1", 1450, 2060, 1700, 2310)]
    sides = [(0, 0, 4000, 170), (0, 2830, 4000, 3000), (3830, 170, 4000, 2830)]
    if gap is None:
        sides.append((0, 170, 170, 2830))
    else:
        sides += [(0, 170, 170, 1400), (0, 1400 + gap, 170, 2830)]
    for side in sides:
        device += [("tap", *side), ("li1", *side)]
        device += contacts(*side, skip=None if gap is None else (1400, 1400 + gap))
    return {
        "record": record([INPUT_NFET]),
        "cells": {"nfet": device},
        "instances": [("nfet", "mni", 0, 0)],
        "shapes": [("mcon", 1000, 0, 1170, 170), ("met1", 0, 0, 4000, 170),
                   ("mcon", 1490, 2100, 1660, 2270), ("met1", 1400, 2050, 1750, 2320)],
        "labels": [("met1.label", "vss", 2000, 85), ("met1.label", "in", 1575, 2185)],
    }


def shield(upper_gap=300, holes=()):
    """A 20 um metal3 wire of in between two vss wires, the lower 0.3 um away, the upper upper_gap nm away
    and cut where holes (x1, x2) say. A comb on the left and above joins the vss pieces."""
    top = 340 + upper_gap
    shapes = [("met3", 0, 0, 20000, 340), ("met3", -1300, -640, 21000, -300),
              ("met3", -1300, -640, -1000, 3000), ("met3", -1300, 2700, 21000, 3000)]
    edges = [-1000, *[x for hole in holes for x in hole], 21000]
    for left, right in zip(edges[::2], edges[1::2]):
        shapes.append(("met3", left, top, right, top + 340))
        shapes.append(("met3", right - 300, top, right, 3000))
    return {
        "record": record(),
        "cells": {},
        "instances": [],
        "shapes": shapes,
        "labels": [("met3.label", "in", 10000, 170), ("met3.label", "vss", 10000, 2850)],
    }


CASES = {
    "ring_closed": (ring(), 0, ["ring mni (nfet_01v8_lvt, 2 fingers): p+ tap outside any n-well, closed, on vss"]),
    "ring_gap_at_limit": (ring(280), 0, ["ring mni: gap 0.280 um at (0.000, 1.400)-(0.170, 1.680), within 0.280 um"]),
    "ring_gap_past_limit": (ring(285), 1, ["MISS ring mni: gap 0.286 um in the tap at (0.000, 1.400)-(0.170, 1.685)"]),
    "shield_within": (shield(895), 0, ["shield in met3: 0.000 um unshielded"]),
    "shield_past": (shield(905), 1, ["MISS shield in met3: 20.000 um unshielded at (0.000, 0.340)-(20.000, 0.340)"]),
    "larger_miss_left": (shield(holes=[(2000, 5000), (10000, 12000)]), 1,
                         ["MISS shield in met3: 3.000 um unshielded at (2.000, 0.340)-(5.000, 0.340)",
                          "MISS shield in met3: 2.000 um unshielded at (10.000, 0.340)-(12.000, 0.340)"]),
    "larger_miss_right": (shield(holes=[(2000, 4000), (10000, 13000)]), 1,
                          ["MISS shield in met3: 3.000 um unshielded at (10.000, 0.340)-(13.000, 0.340)",
                           "MISS shield in met3: 2.000 um unshielded at (2.000, 0.340)-(4.000, 0.340)"]),
}
