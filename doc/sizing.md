# Sizing the csa from the tables

`also-sized size csa --spec specs/pixel_csa.toml` sizes the csa's signal path from the gm/ID
tables, checks the headroom of each device at the ten corners, predicts the amplifier's figures and
writes cells/csa.json. `make views` then rebuilds cells/csa.spice and layout/csa.tcl from it, and
the sized design goes through `signoff run signoff/csa.toml` like any other.

## Specification

specs/pixel_csa.toml holds what a user sets: vdd, vref, the bias current, Cdet, the full-scale
charge, the peaking time, the ENC target (45 e-, under the limit of 50 e-), the output window, the
corners and temperatures, and the architecture that the ENC work settled (current-reuse first
stage with the nfet input behind `cc` and a servo, an nfet second stage into a pfet mirror, an
nfet_03v3_nvt follower). The binding limits (ENC, idd, dc gain, phase margin) are read from
signoff/csa.limits.toml. Cf and the other capacitors are the record's, and their values come from
the kit's MIM density and width offset.

For each signal device (`min`, `mni`, `mci`, `mcn`, `m2n`, `m2p`) the designer gives gm/ID at
tt 27 C, L, the rest-point VDS and VSB of the headroom plan, and the least VDS - vdsat it may keep.
`m2d` takes the fingers of `m2p`, so the mirror stays 1 to 1 by area. The 44 bias, filter, servo and
reset transistors and every resistor and capacitor are kept as drawn, and the report lists them.

## Method

- Currents. The bias mirrors copy `ibias` through the tables (the diode `mbn` sets VGS, each sink
  reads its current at its own VDS). The servo makes the nfet input carry the reference current
  times the resistance ratio of `rref` over `rse`, with the high_po resistor's 995 ohm/um and
  485 ohm a head (both read from the op bench's drops). The pfet input carries that plus the
  reference. The second stage's input current follows from its output sink through the mirror at
  amp's VSD.
- Fingers. At the target gm/ID, L, VDS and VSB the table gives a current per um, and the fingers
  are the drain current over that current per finger, rounded. gm/ID, gm, gds, gmb and cgg are then
  read back at the rounded width.
- Margins. At each of the ten corner-temperatures the same current in the same width gives vdsat,
  and VDS of the plan less vdsat must keep the device's margin. Where a device's VDS follows `amp`
  (`m2p`, whose VSD is vdd - amp), the check is made at both edges of the output window too. A
  design that loses a margin is refused.
- Predictions. Gm is the pfet's gm plus the nfet's times the coupling of `cc` against the gate
  node. The first-stage output resistance is the two cascodes over their inputs in parallel. The
  second stage's gain counts the mirror's gain (gm of m2p over gm and gds of m2d and gds of m2n)
  and the resistance at `amp`. The crossover is Gm times the second stage's gain times Cf over the
  input capacitance, over 2 pi Cx, and the phase margin counts the poles at `amp` and at the mirror.
  ENC by term comes from the ENC estimate (doc/noise.md) on the sized devices.

## The sized design

With the targets in specs/pixel_csa.toml the sizer keeps every device of the hand design but the
two inputs, which get one finger less each: `min` 19 fingers instead of 20 and `mni` 27 instead of
28. In weak inversion gm/ID hardly moves with width (0.3 1/V is 20 to 30 % of the fingers), so the
hand design's rounding and the sizer's, on currents it predicts 1 % low, part by one finger.

`also-sized size csa --dry-run --proof` at 08141e6 with the pm estimate of the next commit, on
2026-12-24, prints proof 1, each prediction beside ngspice's figure for the written design at tt_27
on the schematic (`signoff sim signoff/csa.toml op ac loop noise opdev --corner tt_27 --samples 0
--schematic` and enc_terms):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| gm min (uS) | 108.7 | 109.9 | 0.989 |
| gm mni (uS) | 144.0 | 145.8 | 0.988 |
| gm mci (uS) | 96.01 | 97.11 | 0.989 |
| gm mcn (uS) | 141.6 | 143.2 | 0.989 |
| gm m2n (uS) | 8.676 | 8.746 | 0.992 |
| gm m2d (uS) | 6.767 | 6.748 | 1.003 |
| gm m2p (uS) | 10.34 | 10.12 | 1.022 |
| dc gain (dB) | 82.97 | 80.46 | +2.5 dB |
| pm (deg) | 84.08 | 81.00 | 1.038 |
| loop-gain plateau (dB) | 38.28 | 42.42 | -4.1 dB |
| crossover (MHz) | 1.730 | 2.007 | 0.862 |
| idd (uA) | 8.555 | 8.641 | 0.990 |
| ENC pfet input (e-) | 15.51 | 15.69 | 0.988 |
| ENC nfet input (e-) | 24.67 | 25.96 | 0.951 |
| ENC cascodes (e-) | 1.657 | 2.157 | 0.769 |
| ENC second stage (e-) | 11.37 | 11.61 | 0.979 |
| ENC bias and filters (e-) | 2.448 | 3.524 | 0.695 |
| ENC follower (e-) | 1.845 | 2.231 | 0.827 |
| ENC reset and servo at full shot (e-) | 11.84 | 11.23 | 1.055 |
| ENC total (e-) | 33.63 | 35.05 | 0.959 |

The reset and servo are full shot noise in the estimate, so they are set beside the noise bench's
full-shot addition (enc_shot_added_e), and the total beside enc_full_shot_e. tests/test_size.py
holds gm within 10 %, dc gain within 3 dB and each ENC group within 20 %. Two groups miss and stay
listed: the cascodes (0.769), whose noise the estimate takes through their source conductance
only, and bias and filters (0.695), where the estimate counts `mbx` alone and ngspice also counts
the filtered bias devices. The plateau and crossover are printed, not held.

The sized design passes every row that the hand design passed. `signoff run signoff/csa.toml -j 4`
on the cells and layout of 13788a8, on 2026-12-24, reads SIGNOFF OPEN with only the pending rows
open. Extracted, the worst figures are:

| row | limit | sized design |
|---|---|---|
| enc, worst corner | at most 50 e- | 43.27 e- (fs_27) |
| enc_mc, worst of 30 samples | at most 50 e- | 44.31 e- (sample 24) |
| inl_neg | at most 2 % | 0.42 % (ff_m40) |
| idd | at most 10 uA | 8.76 uA (sf_27) |
| dc_gain | at least 60 dB | 77.9 dB (ff_27) |
| pm | at least 60 deg | 65.9 deg (ss_m40) |
| proof2 | at most 2 % | 0.031 % (fs_27) |

The hand design read 44.3 e- at worst over corners and samples and 8.32 to 8.76 uA (4ae3395,
doc/csa-hand-sizing.md). ENC keeps the margin to the 45 e- target that the hand design reached
(0.7 e-).

The crossings of passives against transistors hold too. `signoff sim signoff/csa_cross.toml op loop
tran --samples 0` on the sized design's extracted netlist (91379cc, 2026-12-24) reads idd 8.35 to
8.74 uA, pm 70.7 deg at least (ff_m40 with passives high), 163 to 248 mV/fC at `amp` and INL 0.30 %
at most, within 0.2 deg, 1 mV/fC and 0.02 % of the hand design's crossings
(doc/csa-hand-sizing.md).

## Refusals

A garbled or missing specification, a missing key, a device or corner the kit does not have, a
missing table set, an L outside the device's model bins, a MIM side the layout cannot draw (under
1 um, over 30 um or off the 0.01 um grid), a lost margin and an ENC target that the choices do not
reach each end with a one-line error and exit 1, and cells/csa.json is left as it was.

## Not done yet

The sizer takes the current split from the servo's resistor ratio and the mirrors as drawn and does
not search it, and leaves the choice of gm/ID to the specification. The first-stage devices are
checked at their rest VDS only, because the first stage sees about 20 mV at `x` for 1 fC. The
VDS plan is the designer's and is not solved for each corner. signoff/pending keeps these under
also-sized:size.
