# Sizing the csa from the tables

`also-sized size csa --spec specs/pixel_csa.toml` chooses the csa's current split and the gm/ID
and L of its inputs from the gm/ID tables, sizes the signal path, checks the headroom of each
device at the ten corners, predicts the amplifier's figures and writes cells/csa.json. `make views`
then rebuilds cells/csa.spice, cells/csa.bench.spice and layout/csa.tcl from it, and the sized
design goes through `signoff run signoff/csa.toml` like any other. The sizer writes the record
alone, so each view is written once, by make.

## Specification

specs/pixel_csa.toml holds what a user sets: vdd, vref, the bias current, Cdet, the full-scale
charge, the peaking time, the ENC target (45 e-, under the limit of 50 e-), the output window, the
corners and temperatures, and the architecture that the ENC work settled (current-reuse first stage
with the nfet input behind `cc` and a servo, an nfet pair with a tail into a pfet mirror as the
second stage, an nfet_03v3_nvt follower). The binding limits (ENC, idd, the dc_gain row's open-loop
gain at 10 Hz, phase margin) are read from signoff/csa.limits.toml. Cf and the other capacitors are
the record's, and their values come from the kit's MIM density and width offset. The full-scale
charge over Cf must keep `amp` inside the window on both sides of vref (1 fC over 4.03 fF is 248 mV,
against 325 mV), or the sizer refuses.

The detector capacitance, the full-scale charge and the peaking time are the bench conditions.
The sizer copies them into the record (`bench`), `make views` writes them as `.param cdet qfull
peaking` into cells/csa.bench.spice, and signoff/csa.toml includes that file in every csa bench, so
a design is simulated at the conditions it was sized for. The noise and tran benches build the
CR-RC from `peaking` (1 pF and peaking / 1 pF) and run 2.5 and 3 peaking times, and the noise deck
writes the peaking that ngspice simulated for enc.py, which weights proof 2 with it. (signoff puts a
parameter in the post script's environment only where a corner or a row sets it, and the locked
corners set none.) The tran bench sweeps tenths of the full scale and gives the charge gain per fC
at full scale, and the window bench uses twice the full scale. The overload bench keeps the
charges that its row names (+-1, +-3 and +-10 fC).

The designer gives, for each signal device (`min`, `mni`, `mci`, `mcn`, `m2a`, `m2b`, `m2p`), the rest-point
VDS and VSB of the headroom plan and the least VDS - vdsat it may keep, and either a gm/ID and an L
or the choices to search: a gm/ID range and a list of lengths. The two inputs are searched; the
cascodes and the second stage keep the designer's gm/ID and L, because their VGS sets the rest
points of the plan (`x` sits at the tail plus m2a's VGS, the cascodes' sources at their gates less
VGS). `m2p` takes a whole multiple of the mirror ratio in fingers (2) and `m2d` that many fewer, and
`[architecture]` names the replica diode (`mbrd`) whose VGS sets the pair's reference. The `[split]`
table gives the idd budget, the pm target, the crossover bound, the resistor and the tail that set the
current split, the gm/ID grid step and the ENC tolerance. The other bias, filter, servo and reset
transistors, every capacitor and every resistor but `rse` are kept as drawn, and the report lists
them.

## Method

- Currents. The bias mirrors copy `ibias` through the tables (the diode `mbn` sets VGS, each sink
  reads its current at its own VDS). The servo makes the nfet input carry the reference current
  times the resistance ratio of `rref` over `rse`, with the high_po resistor's 995 ohm/um and
  485 ohm a head (both read from the op bench's drops). The pfet input carries that plus the
  reference. The tail's current parts between `m2d`'s branch and `m2p`'s at the VSG where the two
  together carry it, `m2p` at amp's VSD and `m2d` at its own VSG, so with fingers of L 0.35 um the
  output branch carries 3.2 times the input's on a 1 to 2 mirror (0.94 and 0.30 uA at tt 27 C).
- Current split. For each count of fingers of the second stage's tail `m2t` (3 to 7), the sizer
  cuts `rse` so that the predicted idd at tt 27 C equals the budget (8.6 uA, leaving 1.4 uA of the
  limit to the mismatch, the corners and the estimate), rounded up to 0.01 um so that it stays
  within it. More sink fingers lower the second stage's noise and raise the pm, and leave less
  current to the inputs. The split of least predicted ENC whose pm reaches the target (78 deg at
  tt 27 C) and whose crossover stays within the bound (2.1 MHz at tt 27 C) is kept. The crossover
  bound stands in for what the pm estimate cannot see, the wiring at `amp` (review rows Z6 and X9).
  It was 1.75 MHz for the stage of `m2n`, whose extracted pm lost 10 deg; the pair stage loses 7 deg
  at the same corner once the layout keeps `amp` short.
- gm/ID and L. Each searched device in turn runs over its gm/ID grid (0.5 1/V steps) and its
  lengths with the others held, until no device moves: first at the middle of the sink's range,
  then once more at the chosen split. The sizer keeps the least ENC, and among designs within 0.5 %
  of it the least gate area, because in weak inversion ENC hardly moves with the width while
  capacitance and area do. m2p's fingers, and so the mirror's input current, are the sizer's own,
  not the record's, so sizing the written record gives it back.
- Fingers. At a device's gm/ID, L, VDS and VSB the table gives a current per um, and the fingers
  are the drain current over that current per finger, rounded. gm/ID, gm, gds, gmb and cgg are then
  read back at the rounded width.
- Margins from the tables. At each of the ten corner-temperatures the same current in the same
  width gives vdsat, and VDS of the plan less vdsat must keep the device's margin. Where a device's
  VDS follows `amp` (`m2p`, whose VSD is vdd - amp), the check is made at both edges of the output
  window too, and for `m2b`, whose drain is `amp` and whose source is the tail, the VDS is the edge
  less the tail. The tail's own VDS at each corner is the replica's VGS less `m2b`'s, both from the
  tables, and it must keep vdsat plus the 20 mV that `[[fixed]] m2t` gives. A design that loses a
  margin is refused.
- Margins at the solved bias point (`--corners`). The plan's VDS is the rest point at tt 27 C. The
  cascode gates come from replica chains whose triode devices (L 17 and 20 um, regular-Vt nfets of
  L 20 um among them) lie off the tables' grid, so the tables cannot solve the rest point at the
  other corners. `--corners` runs the opdev bench on the written design's schematic at the ten
  corners (`signoff sim signoff/csa.toml opdev --corner ... --samples 0 --schematic`), reads
  |VDS| and |vdsat| of each signal device at the rest point ngspice solves, moves the VDS of a device
  that follows `amp` to both edges of the window, and refuses a design that loses a margin.
- Predictions. Gm is the pfet's gm plus the nfet's times the coupling of `cc` against the gate
  node. The first-stage output resistance is the two cascodes over their inputs in parallel. The
  second stage's transconductance is the mirror's gain (gm of m2p over gm and gds of m2d and gds of
  m2a) plus one, times the pair's two gm in series, and the resistance at `amp` counts m2b's gds
  divided by its source's degeneration through m2a. The crossover is Gm times the second stage's gain
  times Cf over the input capacitance, over 2 pi Cx, and the phase margin counts the pole at `amp`
  and the mirror's pole with its zero at (mirror gain + 1) times it, because the share of the signal
  that `m2b` carries does not pass the mirror. ENC by term comes from the ENC estimate
  (doc/noise.md) on the sized devices; a second-stage drain's noise reaches `x` through the gm of
  m2a or m2b at the share that the pair's split and the mirror give it, and the tail's at what the
  mirror leaves uncancelled.

## The sized design

`also-sized size csa` at 0259558, on 2026-12-24, predicts 241 designs and chooses (the inputs here
as first searched, at 5 tail fingers). At beb88dc it gives the same design in 21 s on one core:

| m2t fingers | second stage (uA) | first stage (uA) | rse (um) | pm (deg) | crossover (MHz) | ENC (e-) | kept |
|---|---|---|---|---|---|---|---|
| 3 | 0.617 | 6.658 | 16.63 | 78.5 | 2.22 | 33.07 | no |
| 4 | 0.823 | 6.453 | 17.21 | 80.5 | 2.27 | 32.60 | no |
| 5 | 1.028 | 6.247 | 17.83 | 82.8 | 2.10 | 32.32 | yes |
| 6 | 1.234 | 6.042 | 18.49 | 83.9 | 2.04 | 32.30 | yes |
| 7 | 1.440 | 5.837 | 19.2 | 84.5 | 2.03 | 32.43 | yes |

The tail gets 6 fingers and `rse` 18.49 um. Searched again there, the pfet input takes 12 fingers at
L 0.35 um (gm/ID 16.4) and the nfet input 12 at L 0.26 um (gm/ID 22.4). The pair follows its
currents: `m2a` 2 fingers, `m2b` 5, `m2p` 4 and `m2d` 2. Predicted ENC 32.3 e-, pm 83.9 deg,
crossover 2.04 MHz and idd 8.60 uA at tt 27 C.

Proof 1 for this design (`also-sized size csa --dry-run --proof --corners` at beb88dc, 2026-12-25):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| gm min (uS) | 99.22 | 100.1 | 0.991 |
| gm mni (uS) | 130.8 | 132.3 | 0.989 |
| gm mci (uS) | 90.2 | 91.2 | 0.989 |
| gm mcn (uS) | 134.2 | 135.6 | 0.990 |
| gm m2a (uS) | 6.65 | 6.793 | 0.979 |
| gm m2b (uS) | 20.87 | 21.08 | 0.990 |
| gm m2d (uS) | 4.77 | 4.804 | 0.993 |
| gm m2p (uS) | 14.43 | 14.2 | 1.016 |
| open-loop gain at 10 Hz (dB) | 81.57 | 76.57 | +5.0 dB |
| pm (deg) | 83.85 | 83.88 | 1.000 |
| loop-gain plateau (dB) | 37.82 | 34.96 | +2.9 dB |
| crossover (MHz) | 2.036 | 1.912 | 1.064 |
| idd (uA) | 8.598 | 8.69 | 0.989 |
| ENC pfet input (e-) | 16.83 | 15.42 | 1.092 |
| ENC nfet input (e-) | 22.16 | 25.57 | 0.867 |
| ENC cascodes (e-) | 2.225 | 2.512 | 0.886 |
| ENC second stage (e-) | 10.73 | 9.565 | 1.122 |
| ENC bias and filters (e-) | 2.426 | 3.116 | 0.778 |
| ENC follower (e-) | 1.845 | 2.334 | 0.790 |
| ENC reset and servo at full shot (e-) | 11.81 | 11.27 | 1.048 |
| ENC total (e-) | 32.3 | 33.99 | 0.950 |

Three checks miss and stay listed in tests/test_size.py: bias and filters (0.778, as before), the
follower (0.790, just past 20 %) and the open-loop gain at 10 Hz, 5.0 dB over ngspice against the
3 dB held. A probe of the second stage alone reads its gain 1.6 dB under the prediction, so the
tables' output conductance at `amp` is about 20 % low (review X8). The tail's split holds within 2 %
of the opdev bench's currents (`test_the_tail_split_matches_ngspice_at_tt_27`).

The rest point ngspice solves keeps every signal device 59 mV over vdsat or more (`min` at ff_m40),
`m2b` at the window's lower edge 62 mV (ss_27) and the pfet cascode 140 mV (ss_m40); the tables gave
`m2b` 72 mV there. Extracted, every row holds (doc/csa-hand-sizing.md, The pair stage): ENC 40.28 e-
(fs_27) and 41.25 e- (sample 12), pm 72.88 deg (ss_m40), idd_mc 9.08 uA, idd_overload 10.57 uA.

## The first sized design (the stage of `m2n`)

`also-sized size csa` at 217e349, on 2026-12-24, predicts 244 designs in about 25 s on one core
and chooses (the inputs here as first searched, at 3 sink fingers):

| m2s fingers | second stage (uA) | first stage (uA) | rse (um) | pm (deg) | crossover (MHz) | ENC (e-) | kept |
|---|---|---|---|---|---|---|---|
| 1 | 0.361 | 7.134 | 15.42 | 72.0 | 1.91 | 35.79 | no |
| 2 | 0.721 | 6.774 | 16.32 | 80.9 | 1.83 | 33.45 | no |
| 3 | 1.082 | 6.415 | 17.32 | 84.0 | 1.74 | 33.38 | yes |
| 4 | 1.443 | 6.054 | 18.45 | 85.6 | 1.66 | 32.92 | yes |
| 5 | 1.804 | 5.693 | 19.73 | 86.6 | 1.56 | 33.77 | yes |
| 6 | 2.164 | 5.332 | 21.19 | 87.2 | 1.48 | 33.63 | yes |

The sink gets 4 fingers instead of 3, and `rse` goes from 17.45 to 18.45 um, so the first stage
carries 6.05 uA instead of 6.37 uA and the second stage 1.44 uA instead of 1.08 uA. Searched again
at 4 sink fingers, the pfet input goes to L 0.35 um and 13 fingers (gm/ID 16.6, from L 0.5 and 19
fingers) and the nfet input to 7 fingers at L 0.26 um (gm/ID 21.5, from 27 fingers), against the
crossover bound (1.75 MHz). In weak inversion the nfet input's gm hardly falls with its width, and
its gate capacitance against `cc` does, so more of the input's swing reaches its gate. The
cascodes, the second stage and m2d follow their currents: `mci` 9 fingers, `mcn` 27, `m2n` 8,
`m2p` and `m2d` 4. The predicted ENC falls from 33.6 to 32.6 e-.

The first choice did not hold. With a budget of 9.0 uA and the pm target alone, the sizer gave the
first stage 6.82 uA and both inputs 14 fingers (predicted crossover 1.97 MHz), and `signoff run`
failed two rows: idd_mc read 10.02 uA at the worst of 30 samples and pm 55.6 deg at ss_m40, while
ENC improved to 41.9 e- at worst (review row Z6). The budget went to 8.6 uA and the crossover bound
came in. Sizing the record it had written then gave another design, because the search started
from the record's sink and took m2p's width from the record; it now starts at the middle of the
sink's range and derives m2p's fingers itself, and sizing the written record gives it back (review
row Z7, `test_the_committed_record_is_the_sizers`).

`also-sized size csa --dry-run --proof --corners` at 217e349, on 2026-12-24, prints proof 1, each
prediction beside ngspice's figure for the written design at tt_27 on the schematic (`signoff sim
signoff/csa.toml op ac loop noise opdev --corner tt_27 --samples 0 --schematic` and enc_terms):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| gm min (uS) | 100.3 | 101.1 | 0.993 |
| gm mni (uS) | 125.5 | 126.7 | 0.991 |
| gm mci (uS) | 90.34 | 91.15 | 0.991 |
| gm mcn (uS) | 134.5 | 135.6 | 0.992 |
| gm m2n (uS) | 11.57 | 11.69 | 0.990 |
| gm m2d (uS) | 9.022 | 9.015 | 1.001 |
| gm m2p (uS) | 13.79 | 13.49 | 1.022 |
| open-loop gain at 10 Hz (dB) | 80.21 | 78.13 | +2.1 dB |
| pm (deg) | 85.37 | 82.53 | 1.034 |
| loop-gain plateau (dB) | 36.52 | 41.97 | -5.5 dB |
| crossover (MHz) | 1.748 | 2.013 | 0.869 |
| idd (uA) | 8.599 | 8.664 | 0.992 |
| ENC pfet input (e-) | 16.74 | 15.43 | 1.085 |
| ENC nfet input (e-) | 23.05 | 26.69 | 0.864 |
| ENC cascodes (e-) | 2.232 | 2.522 | 0.885 |
| ENC second stage (e-) | 9.803 | 9.931 | 0.987 |
| ENC bias and filters (e-) | 2.42 | 3.503 | 0.691 |
| ENC follower (e-) | 1.845 | 2.234 | 0.826 |
| ENC reset and servo at full shot (e-) | 11.79 | 11.23 | 1.050 |
| ENC total (e-) | 32.57 | 34.99 | 0.931 |

This run simulated 217e349's netlist, whose transistors had no diffusion (ad, as, pd and ps at the
kit's 0), so its ngspice column is no longer that record's. The same record, netlisted with each
finger's diffusion by the generator of beb88dc, reads pm 80.65 deg and plateau 36.71 dB at tt_27 on
the schematic, and the open-loop gain at 10 Hz stays 78.13 dB (`signoff sim signoff/csa.toml loop ac
--corner tt_27 --schematic -D cells=FOLDER`, 2026-12-25).

The reset and servo are full shot noise in the estimate, so they are set beside the noise bench's
full-shot addition (enc_shot_added_e), and the total beside enc_full_shot_e. tests/test_size.py
holds gm within 10 %, the open-loop gain at 10 Hz within 3 dB and each ENC group within 20 %. One
group misses and stays listed: bias and filters (0.691), where the estimate counts `mbx` alone and
ngspice also counts the filtered bias devices. The cascodes, a listed miss at 0.769 on the design of
13788a8, read 0.885 here and are held. The plateau and crossover are printed, not held. The nfet
input's estimate fell from 0.951 to 0.864 of ngspice's with the smaller device (review row Z5).

The same run gives the least VDS - vdsat (mV) at the rest point ngspice solves at each corner, and
in brackets the tables' figure at the plan:

| device | ff_27 | ff_m40 | fs_27 | fs_m40 | sf_27 | sf_m40 | ss_27 | ss_m40 | tt_27 | tt_m40 |
|---|---|---|---|---|---|---|---|---|---|---|
| min | 71 (124) | 60 (138) | 82 (121) | 70 (135) | 243 (130) | 253 (143) | 237 (128) | 248 (141) | 123 (126) | 112 (139) |
| mni | 126 (159) | 79 (172) | 185 (158) | 115 (171) | 137 (157) | 84 (170) | 206 (156) | 125 (169) | 159 (158) | 98 (171) |
| mci | 454 (358) | 428 (375) | 371 (354) | 336 (371) | 295 (369) | 256 (385) | 220 (366) | 181 (382) | 365 (362) | 345 (379) |
| mcn | 171 (169) | 320 (181) | 163 (168) | 344 (181) | 153 (168) | 300 (180) | 146 (168) | 321 (180) | 168 (168) | 325 (181) |
| m2n | 1016 (894) | 885 (906) | 1075 (890) | 943 (902) | 714 (890) | 584 (902) | 762 (882) | 635 (896) | 890 (890) | 761 (902) |
| m2p | 205 (202) | 220 (217) | 199 (198) | 215 (214) | 212 (209) | 226 (224) | 208 (206) | 223 (222) | 207 (204) | 221 (220) |

At tt 27 C the two agree within 3 mV. Elsewhere the plan is wrong by up to 78 mV, and the pfet input
keeps 60 mV at ff_m40 where the tables gave it 138 mV: its VSD follows the pfet cascode's replica
chain, which falls at fast nfet and cold. Every device keeps its 50 mV (review row Z4).

The chosen design passes every row that the hand design passed. `signoff run signoff/csa.toml -j 5`
on the cells and layout of 217e349, on 2026-12-24, reads SIGNOFF OPEN with only the pending rows
open. Extracted, the worst figures are:

| row | limit | 13788a8 | chosen design (217e349) |
|---|---|---|---|
| enc, worst corner | at most 50 e- | 43.27 e- (fs_27) | 42.20 e- (fs_27) |
| enc_mc, worst of 30 samples | at most 50 e- | 44.31 e- (sample 24) | 42.57 e- (sample 12) |
| inl_neg | at most 2 % | 0.42 % (ff_m40) | 0.50 % (fs_m40) |
| idd | at most 10 uA | 8.76 uA (sf_27) | 8.82 uA (sf_27) |
| idd_mc | at most 10 uA | | 9.27 uA (sample 16) |
| dc_gain | at least 60 dB | 77.9 dB (ff_27) | 73.4 dB (ff_27) |
| pm | at least 60 deg | 65.9 deg (ss_m40) | 65.3 deg (ss_m40) |
| area | at most 10000 um2 | | 8707 um2 |
| proof2 | at most 2 % | 0.031 % (fs_27) | 0.030 % (fs_27) |

ENC keeps more than the margin that the hand design reached: 42.6 e- at worst over corners and
samples against the hand design's 44.3 e- (4ae3395, doc/csa-hand-sizing.md), 2.4 e- under the
45 e- target. The first choice (both inputs 14 fingers) read 41.9 e- but lost idd_mc and pm.

The crossings of passives against transistors hold too. `signoff sim signoff/csa_cross.toml op loop
tran --samples 0` on the extracted netlist of 217e349, on 2026-12-24, reads idd 8.39 to 8.78 uA,
pm 69.7 deg at least (ff_m40 with passives high), 171 to 274 mV/fC at `amp`, and INL 0.79 % at most
(inl_neg at ss_m40 with passives low; 0.30 % for 13788a8's design there), under the limit of 2 %.

## Another specification

To size for another detector, full scale or peaking time, copy the specification, change it, size
and rebuild the views. The benches then run at the new values:

    cp specs/pixel_csa.toml specs/my_csa.toml      # detector, full_scale, peaking, ...
    also-sized size csa --spec specs/my_csa.toml
    make views
    signoff sim signoff/csa.toml noise loop tran --corner tt_27 --schematic

To keep the committed design, size into a folder of its own and point signoff at it with `-D
cells`. It changes the schematic and the bench conditions, and the layout in build/gds stays the
committed design's, so it goes with `--schematic`:

    also-sized size csa --spec specs/my_csa.toml --out build/my/csa.json
    python3 -m also_sized.generate build/my/csa.json -o build/my/csa.spice
    python3 -m also_sized.generate build/my/csa.json --bench -o build/my/csa.bench.spice
    signoff sim signoff/csa.toml noise loop --corner tt_27 --schematic -D cells=build/my

tests/test_generalise.py sizes five copies of the specification this way and runs the noise and
loop benches at tt_27 on the schematic (the last copy the tran bench too). The sizer's ENC (reset
and servo at full shot) must lie within 15 % of the noise bench's enc_full_shot_e, and its pm within
5 deg of the loop bench's. The test also reads the deck that ngspice ran, which must include the
copy's conditions with no later `.param` over them, and the peaking that the noise run simulated.
At beb88dc (`python3 -m pytest tests/test_generalise.py`, 2026-12-25), with the locked specification
from proof 1 above:

| copy | tail, rse; input fingers | ENC predicted (e-) | ENC ngspice (e-) | ratio | pm predicted (deg) | pm ngspice (deg) |
|---|---|---|---|---|---|---|
| locked (500 fF, 1 us) | 6, 18.49 um; min 12, mni 12 | 32.3 | 33.99 | 0.950 | 83.85 | 83.88 |
| detector 250 fF | 7, 19.2 um; min 103, mni 27 | 32.2 | 32.62 | 0.987 | 84.3 | 84.34 |
| detector 800 fF | 5, 17.83 um; min 17, mni 13 | 43.6 | 47.39 | 0.920 | 85.1 | 86.54 |
| peaking 0.5 us | 7, 19.2 um; min 12, mni 12 | 42.0 | 43.78 | 0.959 | 84.5 | 84.47 |
| peaking 2 us | 5, 17.83 um; min 13, mni 13 | 27.8 | 29.33 | 0.948 | 82.8 | 82.79 |
| detector 700 fF, peaking 2 us | 4, 17.21 um; min 17, mni 13 | 33.2 | 35.63 | 0.932 | 82.8 | 84.14 |

Every copy holds both checks, so none is a listed miss. The estimate reads 1 to 8 % under ngspice,
and more at the larger detectors:

- At 800 fF the sizer predicted 43.6 e-, under its 45 e- target, and ngspice reads 47.4 e- with full
  shot noise (46.0 e- as the noise bench's enc_e, under the 50 e- limit). The target's 5 e- under
  the limit covers the estimate's error here, but not by much.
- At 250 fF the design is no better than at 500 fF. With less input capacitance the feedback factor
  rises and the crossover would pass the sizer's 2.1 MHz bound, and the only choice the sizer has
  that lowers it is a larger input, so the pfet input gets 103 fingers in weak inversion. cx and the
  second stage's currents are the record's, not searched (review row X13).

The copy with 700 fF and 2 us through `signoff sim signoff/csa.toml noise loop tran --corner tt_27
--schematic -D cells=build/generalise/detector_700f_peaking_2u` (the same run) also reads 31.85 e-
as enc_e, a charge gain of 239.1 mV/fC, INL 0.002 % and 0.198 %, and proof 2 at 0.028 %.

Proof 2 holds at both peaking times. On the schematic the `proof2` row reads 0.030 % at worst over
ten corners, and `proof2_long`, the noise bench at tt_27 with `peaking` set to 2 us by the row,
0.028 % (`signoff sim signoff/csa.toml noise --corner tt_27 --schematic`, on the tree committed as
beb88dc, 2026-12-25). With the locked specification the schematic figures did not move:
`signoff sim signoff/csa.toml op ac loop noise tran window --schematic --samples 0` on 7314f70 and on
that tree gave equal values of every row at all ten corners.

## Refusals

A garbled or missing specification, a missing key, a device or corner the kit does not have, a
missing table set, an L outside the device's model bins, a MIM side the layout cannot draw (under
1 um, over 30 um or off the 0.01 um grid), a search range given backwards or empty, a full scale
that drives `amp` out of the window, and a budget that leaves the first stage no current each end
with a one-line error and exit 1.

A specification that reads well but that no design meets is refused in a few lines: what the
nearest design lacks, its ENC, pm, idd and crossover at tt 27 C, and the inputs that bound it. For
an ENC target of 20 e- (beb88dc, 2026-12-25):

    error: no design reaches the ENC target: the best gives 32.3 e- against 20 e-
      best design: ENC 32.3 e-, pm 83.9 deg, idd 8.60 uA, crossover 2.04 MHz at tt 27 C
      bound by enc_target (20 e-); of the ENC (series white 28.2, series 1/f 10.6, parallel 11.8 e-)
      the series white part leads, and it falls with more current (split.idd_budget, 8.6 uA), a
      longer peaking (1 us) or a smaller detector (500 fF)

(The last line is one line on the terminal.) Where designs lose a margin, the pm target or the
crossover bound, the nearest design is the one with the fewest lost margins, the best pm or the
least crossover, and the bound names the margin, `split.pm_target` or `split.crossover_max` with the
tail's range of fingers. A lost margin at the solved rest point (`--corners`) is one line. In every
case cells/csa.json is left as it was.

## Not done yet

The first-stage inputs moved from 13 and 7 fingers to 12 and 12 with the pair stage, because its
second-stage current and the crossover bound changed the split. The th's sizer is `also-sized size
th` (doc/th.md); both sizers read their specification through src/also_sized/size/spec.py. The
rest point of the tables' margin check is the designer's plan at tt 27 C, because the cascodes'
bias chains lie off the tables' grid; `--corners` checks the margins at the rest point ngspice
solves instead.
