# Sizing the csa from the tables

`also-sized size csa --spec specs/pixel_csa.toml` chooses the csa's current split and the gm/ID
and L of its inputs from the gm/ID tables, sizes the signal path, checks the headroom of each
device at the ten corners, predicts the amplifier's figures and writes cells/csa.json. `make views` then rebuilds cells/csa.spice and layout/csa.tcl from it, and
the sized design goes through `signoff run signoff/csa.toml` like any other.

## Specification

specs/pixel_csa.toml holds what a user sets: vdd, vref, the bias current, Cdet, the full-scale
charge, the peaking time, the ENC target (45 e-, under the limit of 50 e-), the output window, the
corners and temperatures, and the architecture that the ENC work settled (current-reuse first
stage with the nfet input behind `cc` and a servo, an nfet second stage into a pfet mirror, an
nfet_03v3_nvt follower). The binding limits (ENC, idd, dc gain, phase margin) are read from
signoff/csa.limits.toml. Cf and the other capacitors are the record's, and their values come from
the kit's MIM density and width offset.

The designer gives, for each signal device (`min`, `mni`, `mci`, `mcn`, `m2n`, `m2p`), the rest-point
VDS and VSB of the headroom plan and the least VDS - vdsat it may keep, and either a gm/ID and an L
or the choices to search: a gm/ID range and a list of lengths. The two inputs are searched; the
cascodes and the second stage keep the designer's gm/ID and L, because their VGS sets the rest
points of the plan (`x` sits at m2n's VGS, the cascodes' sources at their gates less VGS). `m2d`
takes the fingers of `m2p`, so the mirror stays 1 to 1 by area. The `[split]` table gives the idd
budget, the pm target, the resistor and the sink that set the current split, the gm/ID grid step
and the ENC tolerance. The 43 other bias, filter, servo and reset transistors, every capacitor and
every resistor but `rse` are kept as drawn, and the report lists them.

## Method

- Currents. The bias mirrors copy `ibias` through the tables (the diode `mbn` sets VGS, each sink
  reads its current at its own VDS). The servo makes the nfet input carry the reference current
  times the resistance ratio of `rref` over `rse`, with the high_po resistor's 995 ohm/um and
  485 ohm a head (both read from the op bench's drops). The pfet input carries that plus the
  reference. The second stage's input current follows from its output sink through the mirror at
  amp's VSD.
- Current split. For each count of fingers of the second stage's sink `m2s` (1 to 6), the sizer
  cuts `rse` so that the predicted idd at tt 27 C equals the budget (9.0 uA, leaving 1 uA of the
  limit to the corners, the mismatch and the estimate), rounded up to 0.01 um so that it stays
  within it. More sink fingers lower the second stage's noise and raise the pm, and leave less
  current to the inputs. The split of least predicted ENC whose pm reaches the target (78 deg at
  tt 27 C) is kept.
- gm/ID and L. Each searched device in turn runs over its gm/ID grid (0.5 1/V steps) and its
  lengths with the others held, until no device moves: first at the record's sink, then once more
  at the chosen split. The sizer keeps the least ENC, and among designs within 0.5 % of it the
  least gate area, because in weak inversion ENC hardly moves with the width while capacitance and
  area do.
- Fingers. At a device's gm/ID, L, VDS and VSB the table gives a current per um, and the fingers
  are the drain current over that current per finger, rounded. gm/ID, gm, gds, gmb and cgg are then
  read back at the rounded width.
- Margins from the tables. At each of the ten corner-temperatures the same current in the same
  width gives vdsat, and VDS of the plan less vdsat must keep the device's margin. Where a device's
  VDS follows `amp` (`m2p`, whose VSD is vdd - amp), the check is made at both edges of the output
  window too. A design that loses a margin is refused.
- Margins at the solved bias point (`--corners`). The plan's VDS is the rest point at tt 27 C. The
  cascode gates come from replica chains whose triode devices (L 17 and 20 um, regular-Vt nfets of
  L 20 um among them) lie off the tables' grid, so the tables cannot solve the rest point at the
  other corners. `--corners` runs the opdev bench on the written design's schematic at the ten
  corners (`signoff sim signoff/csa.toml opdev --corner ... --samples 0 --schematic`), reads
  |VDS| and |vdsat| of each signal device at the rest point ngspice solves, moves the VDS of a device
  that follows `amp` to both edges of the window, and refuses a design that loses a margin.
- Predictions. Gm is the pfet's gm plus the nfet's times the coupling of `cc` against the gate
  node. The first-stage output resistance is the two cascodes over their inputs in parallel. The
  second stage's gain counts the mirror's gain (gm of m2p over gm and gds of m2d and gds of m2n)
  and the resistance at `amp`. The crossover is Gm times the second stage's gain times Cf over the
  input capacitance, over 2 pi Cx, and the phase margin counts the poles at `amp` and at the mirror.
  ENC by term comes from the ENC estimate (doc/noise.md) on the sized devices.

## The sized design

`also-sized size csa` at COMMIT, on 2026-12-24, predicts 156 designs in 21 s on one core and
chooses:

| m2s fingers | second stage (uA) | first stage (uA) | rse (um) | pm (deg) | ENC (e-) | kept |
|---|---|---|---|---|---|---|
| 1 | 0.335 | 7.560 | 14.47 | 69.9 | 33.80 | no |
| 2 | 0.702 | 7.194 | 15.28 | 79.7 | 31.58 | yes |
| 3 | 1.082 | 6.816 | 16.21 | 83.3 | 31.11 | yes |
| 4 | 1.473 | 6.422 | 17.3 | 85.1 | 31.15 | yes |
| 5 | 1.871 | 6.024 | 18.55 | 86.2 | 31.42 | yes |
| 6 | 2.274 | 5.623 | 20 | 86.9 | 31.85 | yes |

The sink keeps its 3 fingers, and `rse` goes from 17.45 to 16.21 um, so the first stage carries
6.82 uA instead of 6.37 uA. The pfet input goes to L 0.35 um and 14 fingers (gm/ID 16.5, from L 0.5
and 19 fingers), the nfet input to 14 fingers at L 0.26 um (gm/ID 22.5, from 27 fingers), and its
cascode to 30 fingers (from 28) for its larger current. Halving `mni` costs under 0.5 % of ENC in
the estimate: its gate capacitance against `cc` falls, so more of the input's swing reaches its
gate. The predicted ENC falls from 33.6 to 31.1 e-.

`also-sized size csa --dry-run --proof` at COMMIT, on 2026-12-24, prints proof 1, each prediction
beside ngspice's figure for the written design at tt_27 on the schematic (`signoff sim
signoff/csa.toml op ac loop noise opdev --corner tt_27 --samples 0 --schematic` and enc_terms):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| gm min (uS) | 112.4 | 113.3 | 0.992 |
| gm mni (uS) | 148.4 | 150.0 | 0.989 |
| gm mci (uS) | 101.5 | 102.5 | 0.990 |
| gm mcn (uS) | 151.8 | 153.3 | 0.991 |
| gm m2n (uS) | 8.676 | 8.764 | 0.990 |
| gm m2d (uS) | 6.767 | 6.760 | 1.001 |
| gm m2p (uS) | 10.34 | 10.12 | 1.022 |
| dc gain (dB) | 80.38 | 77.94 | +2.4 dB |
| pm (deg) | 83.26 | 79.95 | 1.041 |
| loop-gain plateau (dB) | 36.50 | 40.42 | -3.9 dB |
| crossover (MHz) | 1.972 | 2.263 | 0.871 |
| idd (uA) | 9.00 | 9.08 | 0.991 |
| ENC pfet input (e-) | 15.95 | 14.77 | 1.080 |
| ENC nfet input (e-) | 21.14 | 24.72 | 0.855 |
| ENC cascodes (e-) | 2.131 | 2.485 | 0.857 |
| ENC second stage (e-) | 10.69 | 10.88 | 0.983 |
| ENC bias and filters (e-) | 2.171 | 2.795 | 0.777 |
| ENC follower (e-) | 1.845 | 2.234 | 0.826 |
| ENC reset and servo at full shot (e-) | 11.81 | 11.22 | 1.052 |
| ENC total (e-) | 31.11 | 33.43 | 0.931 |

The reset and servo are full shot noise in the estimate, so they are set beside the noise bench's
full-shot addition (enc_shot_added_e), and the total beside enc_full_shot_e. tests/test_size.py
holds gm within 10 %, dc gain within 3 dB and each ENC group within 20 %. One group misses and stays
listed: bias and filters (0.777), where the estimate counts `mbx` alone and ngspice also counts the
filtered bias devices. The cascodes, a listed miss at 0.769 on the design of 13788a8, read 0.857
here and are held. The plateau and crossover are printed, not held. The nfet input's estimate fell
from 0.951 to 0.855 of ngspice's with the smaller device (review row Z5).

`also-sized size csa --dry-run --corners` at COMMIT, on 2026-12-24, gives the least VDS - vdsat
(mV) at the rest point ngspice solves at each corner, and in brackets the tables' figure at the
plan:

| device | ff_27 | ff_m40 | fs_27 | fs_m40 | sf_27 | sf_m40 | ss_27 | ss_m40 | tt_27 | tt_m40 |
|---|---|---|---|---|---|---|---|---|---|---|
| min | 69 (123) | 59 (137) | 80 (120) | 69 (134) | 241 (129) | 252 (142) | 236 (127) | 247 (140) | 122 (125) | 111 (139) |
| mni | 132 (165) | 84 (177) | 191 (165) | 120 (176) | 143 (164) | 89 (176) | 212 (163) | 131 (175) | 165 (164) | 103 (176) |
| mci | 455 (358) | 428 (375) | 371 (353) | 337 (370) | 296 (369) | 256 (385) | 221 (365) | 181 (382) | 366 (362) | 346 (379) |
| mcn | 171 (169) | 320 (181) | 163 (168) | 344 (181) | 154 (168) | 301 (180) | 146 (167) | 321 (180) | 168 (168) | 325 (181) |
| m2n | 1016 (894) | 885 (906) | 1075 (890) | 943 (902) | 714 (890) | 584 (902) | 762 (882) | 635 (896) | 890 (890) | 761 (902) |
| m2p | 205 (202) | 220 (217) | 199 (198) | 215 (214) | 212 (209) | 226 (224) | 208 (206) | 223 (222) | 207 (204) | 221 (220) |

At tt 27 C the two agree within 3 mV. Elsewhere the plan is wrong by up to 78 mV, and the pfet input
keeps 59 mV at ff_m40 where the tables gave it 137 mV: its VSD follows the pfet cascode's replica
chain, which falls at fast nfet and cold. Every device keeps its 50 mV (review row Z4).

SIGNOFF_SECTION

## Refusals

A garbled or missing specification, a missing key, a device or corner the kit does not have, a
missing table set, an L outside the device's model bins, a MIM side the layout cannot draw (under
1 um, over 30 um or off the 0.01 um grid), a search range given backwards or empty, a budget that
leaves the first stage no current, a split or search in which no design keeps the margins and the
pm target (the error names what the nearest design lacks), a lost margin at the solved rest point
(`--corners`) and an ENC target that the choices do not reach each end with a one-line error and
exit 1, and cells/csa.json is left as it was.

## Not done yet

The th's sizer (size_th.py) is not built yet; signoff/pending keeps it under also-sized:size. The
rest point of the tables' margin check is the designer's plan at tt 27 C, because the cascodes'
bias chains lie off the tables' grid; `--corners` checks the margins at the rest point ngspice
solves instead.
