# Layout rules: the input guard rings and the shields

The csa's inputs must sit inside closed guard rings, and the input nets must run between ground
wires (architecture notes). signoff's DRC and LVS pass a layout without either, so we check both
ourselves. src/also_sized/layout_rules.py reads the GDS with KLayout's Python module, and
`make layout-rules` runs it on every block with a layout (today the csa). `make test` runs it too.

    python3 -m also_sized.layout_rules build/gds/csa.gds --record cells/csa.json [--cell csa]

It prints a line for each ring and for each shielded net and layer, then a `MISS` line for each
failure, which names the rule, the net or device, the layer and the place in um. It exits 1 on a
miss. A check that can't run exits 2 with a single `error:` line: a missing or unreadable GDS, a
missing cell, a missing net label, or a layer map or record that can't be read.

## Layers

The check reads these SKY130 GDS layers, from src/also_sized/sky130.layers (`--layers` names
another map).

| layer | GDS | use |
|---|---|---|
| nwell | 64/20 | the pfet ring must lie in it |
| diff | 65/20 | gates, and source and drain once the poly is cut out |
| tap | 65/44 | the ring |
| poly | 66/20 | gates and gate wiring |
| poly resistor marker | 66/13 | cut out of poly, so that a resistor body joins nothing |
| licon | 66/44 | tap, diffusion and poly to li1 |
| li1, mcon, met1 | 67/20, 67/44, 68/20 | |
| via, met2, via2, met3 | 68/44, 69/20, 69/44, 70/20 | |
| via3, met4, via4, met5 | 70/44, 71/20, 71/44, 72/20 | |
| capm | 89/44 | MIM top plate; a via3 on it joins capm to met4, not met3 to met4 |
| nsdm, psdm | 93/44, 94/20 | n+ and p+ implants of the ring |
| labels | 67/5, 68/5, 69/5, 70/5, 71/5, 72/5 | text on li1 to met5 |

Magic writes every net name as text on the label datatype 5 of its metal. In the csa all of them
lie on met3 (70/5), and the pins it makes with `port make` go to 70/16, which we do not read.

## Connectivity

A `klayout.db.LayoutToNetlist` joins tap, source and drain, and poly through licon to li1, then li1
through mcon, via, via2, via3 and via4 up to met5, and names each net from its labels. We cut the
poly out of the diffusion, the resistor marker out of the poly, and split via3 into the cuts on
capm (top plate to met4) and the others (met3 to met4). The well and the substrate join nothing,
so a ring is on its supply only through its own contacts and metal.

## Ring rule

The input devices are the transistors whose gate is a shielded net (see below), read from the
record: `min` (pfet_01v8_lvt, gate `in`, 12 fingers) and `mni` (nfet_01v8_lvt, gate `gni`, 12
fingers). For each of them:

- Magic keeps the instance name of each kit cell as GDS property 61 on its reference. The check
  takes the instance named after the device. A device that the floorplan split into pieces
  (`NAME_0`, `NAME_1`, ...) has one ring for each piece and fails.
- The gates are poly over diffusion in that instance. Their count must equal the record's fingers.
- The ring is the tap in the instance with the body's implant: nsdm and inside the n-well for a
  pfet, psdm and outside every n-well for an nfet.
- Every gate must lie inside the ring. We grow the ring until no gate touches the region outside
  it. The bridge this needs is the ring's gap, and it must not exceed 0.28 um, the kit's tap spacing
  (diff_spacing of sky130::ruleset, diff_tap_space in the generator). A gap is found in steps of
  two database units, so the figure is even and at most 1 nm above the drawn gap (a 0.285 um gap
  reads 0.286 um). A ring that needs more than 10 um counts as open.
- Every part of the ring must lie within 1.0 um of a licon that sits on the ring under li1. The kit
  stops each side's contact row 0.3 um short of the corner and centres the cuts in what remains,
  so the corners of the csa's kit rings lie 0.48 to 0.665 um from their nearest cut.
- The ring's tap must belong to the net named by the device's `b` in the record, through its
  contacts and metal. Both rings of the csa carry their body's supply, `vdd` for min and `vss` for
  mni. A body on another net would be reported and checked against that net.

## Shield rule

The shielded nets are `in` and those the record lists under `shielded` (`gni` today), which the
floorplan routes between ground (`SHIELD = "vss"`) tracks, trunks and guard drops. For each such
net and each layer from li1 to met5:

- We take the net's metal and close every gap between its own shapes that is narrower than the
  reach below. Edges shorter than the reach are wire ends and jogs and are not checked.
- Every other edge must face vss metal on the same layer, on its outer side, closer than the
  reach, or lie under or over vss metal on the layer below or above. The reach is the narrowest
  gap into which another wire of the layer would fit, two spacings and a width, so that nothing can
  run between the wire and its shield.

| layer | reach (um) | the generator draws |
|---|---|---|
| li1 | 0.51 | |
| met1, met2 | 0.42 | guard drop 0.16 um from an input drop (GUARD_OFFSET less STUB) |
| met3, met4 | 0.90 | ground track or trunk 0.30 um from an input track or trunk |
| met5 | 4.80 | |

- The length of edge that fails is summed for each net and layer, so a wire bare on both sides
  for 1 um counts 2 um. Up to 1.0 um is tolerated and listed. Past that, every stretch of that net
  and layer is a miss, the longest first.

Two places are exempt, because the generator cannot shield them by construction:

- the footprint (cell outline) of every kit transistor or resistor instance whose poly,
  diffusion or li1 belongs to the net, where the wire lands on the device's own pin and the
  device's ring surrounds it;
- the area within 2.0 um of a MIM capacitor's capm when the net is one of its plates, which holds
  the plates and the generator's plate pads (the top-plate pad lies 1.86 um out).

Drops that the floorplan reports as unguarded (`note: no room for a guard drop`) are not exempt:
the check reports them like any other bare wire.

The tolerance covers the ends of the guard drops. A guard drop stops at the edge of the input
track (0.17 um from its centre), and the input drop runs on to the via overhang (0.19 um), so each
input drop has 20 nm bare on each side, 0.04 um a drop.

## The csa today

Run on 2026-12-25 with `make layout-rules` (`python3 -m also_sized.layout_rules build/gds/csa.gds
--record cells/csa.json`) on the tree of the commit that adds this file. It passes in 0.4 s (0.8 s
with the interpreter's start).

| item | figure |
|---|---|
| min ring | closed, gap 0, n+ tap in the n-well, on vdd |
| mni ring | closed, gap 0, p+ tap outside the n-well, on vss |
| in met2 | 0.240 um bare of 33.378 um checked, six drop ends of 0.040 um |
| in met3 | 0 of 186.680 um |
| in met4 | 0 of 211.780 um |
| gni met2 | 0.160 um bare of 24.052 um checked, four drop ends of 0.040 um |
| gni met3 | 0 of 107.150 um |
| gni met4 | 0 of 161.960 um |

Neither net has metal on li1 or met1 outside the exempt device outlines.

We read the same shapes by hand with a separate script of a few lines (klayout.db,
`RecursiveShapeIterator` over a box, printing each shape's box in nm), on 2026-12-25:

- min, tap 65/44 in its outline: (51090,92015;60080,92185), (51090,92185;51260,97675),
  (59910,92185;60080,97675), (51090,97675;60080,97845). The sides meet end to end, so the gap is 0.
- mni, tap 65/44: (16770,83945;24680,84115), (16770,84115;16940,86515),
  (24510,84115;24680,86515), (16770,86515;24680,86685). Gap 0.
- The first bare stretch of `in` on met2, at (0.080, 2.690)-(0.360, 2.710): the input drop is
  (80,2690;360,5860), its guard drops are (-360,2710;-80,5860) and (520,2710;800,5860), and the
  input track on met3 is (30,2710;64970,3050). The drop reaches 20 nm below the guard drops on
  each side, 0.040 um in all, as the check reports.
- With the ring fault below applied, min's left side reads (51090,92185;51260,94430) and
  (51090,95430;51260,97675), a gap of 1.000 um, as the check reports.

## Planted faults

Each is a patch of the layout generator in tests/faults/, listed in signoff/csa.toml with
`build = "make views gds"` and `command = "make layout-rules"`. On a copy of the tree each fails
with the line below, and the unpatched tree passes.

| fault | patch | the check says | build, check |
|---|---|---|---|
| input_ring_open | ring_open.patch: 1 um of min's ring erased on its left side | `MISS ring min: gap 1.000 um in the tap` | 13 s, 0.8 s |
| in_unshielded | in_shield.patch: the upper ground track beside each in track starts at its middle | `MISS shield in met3` | 16 s, 0.8 s |
| gni_unshielded | gni_shield.patch: no guard drops beside the drops of gni | `MISS shield gni met2` | 12 s, 0.8 s |

The in fault also bares 18.5 um of in's met2 drops, because their guard drops lose the ground
track they land on.

## Tests

tests/test_layout_rules.py writes small GDS files from the descriptions in
tests/cases/layout_rules/cases.py: a closed ring, gaps of 0.280 um (passes) and 0.285 um (fails),
an upper shield 0.895 um (passes) and 0.905 um (fails) from a met3 wire of in, two bare stretches
of 3 and 2 um in both orders (the longer is named first), and a missing GDS, cell and label, a
garbled GDS and a broken layer map, each of which must fail with one line. It also runs the check
on build/gds/csa.gds, which it builds with `make gds` when it is missing.
