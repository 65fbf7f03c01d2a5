# csa hand sizing

The csa was sized from direct ngspice operating points, before the gm/ID tables and the sizer exist.
This note records the circuit, the current split, the headroom over the output window, the noise by
term and the margins left against the specification.

Schematic figures come from `signoff sim signoff/csa.toml op ac loop noise tran --schematic
--samples 0` in a clone of commit 2b09bf2, on 2026-12-23. The ENC by term comes from
`python3 -m also_sized.enc_terms` at commit 1903925 on the same date. Both are of the circuit
before 4ae3395, which changed only the `vbnf` filter. Extracted figures come from `signoff run
signoff/csa.toml -j 5` in a clone of 4ae3395 on the same date (SIGNOFF OPEN, the one open item
being the pending fault `csa:faults:cascode_bias_inl`). Other runs are named where they are used.

The sections after this one describe the circuit with the nfet-into-mirror second stage (`m2n`,
`m2s`) and keep its figures as they were measured. The second stage is now an nfet pair with a tail,
described first.

## The pair stage

The second stage of `m2n` into the mirror had no bound on its current: after -10 fC it drew 56 to 126
uA extracted against the 12 uA of idd_overload (design review V8). It is replaced by a differential
stage whose current is bounded by construction (review X1):

- `m2a` (nfet_01v8_lvt, 2 fingers w 1 l 1) has its gate on `x` and its drain on the diode `m2d`.
  `m2b` (5 fingers) has its gate on `vrb` and its drain on `amp`. Both stand on the tail `m2t`
  (6 fingers w 2 l 8 on the filtered `vbnf`, 1.25 uA at tt_27). `x` up turns current from `m2b` to
  `m2a`, which `m2p` mirrors onto `amp`, so the stage does not invert, and however far `x` runs it
  draws the tail's current and no more.
- `m2p` has 4 fingers and `m2d` 2, so the output branch carries about three quarters of the tail
  (0.95 uA at tt_27; `m2p`'s larger VSD adds to the ratio of fingers). A 1 to 1 mirror sent half the
  tail to `amp`, doubled the resistance there and lost 12 deg of pm (review X6).
- `vrb` is the VGS of `mbrd`, a nfet_01v8_lvt of w 0.42 l 8 fed with 0.22 uA by `mbrp` on `vbp`, and
  filtered as the other biases (`mrfr`, `mrrr`, `mrsr` onto `mcaprb`). The replica runs at about ten
  times `m2b`'s current density, so the tail sits at the difference of the two VGS, 109 to 153 mV
  over the corners, above its 71 to 91 mV of vdsat. With `m2b` on `vref` the tail had 43 mV cold and
  `x` followed `vref` (review X7).
- `mfl`, two fingers of pfet_01v8_lvt w 4 l 4 on `vbp`, limits the follower's current to about
  0.44 uA. At rest it is in triode under the follower's 0.22 uA (review X10).

`also-sized size csa` chose the split and the fingers (tail 6 fingers, `rse` 18.49 um, `min` 12 and
`mni` 12 fingers at 0259558, doc/sizing.md).

### Current split at tt 27 C

From the opdev bench at tt_27 on the schematic (`also-sized size csa --dry-run --corners` at the
design of 0259558, 2026-12-24), each finger's current times its fingers:

| branch | current (uA) |
|---|---|
| pfet input (nfet input 5.89 plus the servo reference 0.21) | 6.10 |
| second stage tail (`m2a` 0.30, `m2b` 0.95) | 1.25 |
| follower | 0.22 |
| ibias reference | 0.22 |
| pfet cascode bias | 0.22 |
| nfet cascode bias and its pfet mirror | 0.45 |
| second stage reference `mbrp` | 0.22 |
| reset chain | 0.01 |
| total, idd_ua | 8.69 |

### Headroom

From the op bench on the extracted netlist in the sign-off run below, in mV (VDS, not VDS less
vdsat). `x` now sits at the tail plus `m2a`'s VGS, 0.58 to 0.70 V, where it sat at `m2n`'s VGS
before. The pair's amp side is read with `amp` at the window's lower edge (0.275 V).

| corner | x (V) | pfet input | pfet cascode | nfet cascode | nfet input | sense drop | tail | `m2a` | `m2b`, low edge |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.628 | 184 | 388 | 293 | 221 | 114 | 142 | 805 | 145 |
| tt_m40 | 0.655 | 161 | 384 | 402 | 147 | 106 | 116 | 696 | 170 |
| ss_27 | 0.676 | 292 | 232 | 280 | 269 | 126 | 153 | 681 | 134 |
| ss_m40 | 0.699 | 290 | 211 | 406 | 175 | 117 | 125 | 574 | 161 |
| ff_27 | 0.579 | 137 | 484 | 291 | 188 | 101 | 133 | 928 | 154 |
| ff_m40 | 0.612 | 114 | 474 | 392 | 127 | 93 | 109 | 818 | 178 |
| sf_27 | 0.605 | 296 | 299 | 291 | 200 | 114 | 143 | 636 | 143 |
| sf_m40 | 0.630 | 294 | 276 | 391 | 133 | 106 | 117 | 526 | 169 |
| fs_27 | 0.641 | 150 | 410 | 280 | 246 | 114 | 140 | 978 | 148 |
| fs_m40 | 0.678 | 126 | 397 | 408 | 163 | 106 | 115 | 871 | 171 |

The sizer's `--corners` check reads the same devices' VDS less vdsat at the ten corners: 59 mV or
more for every signal device, 62 mV for `m2b` (ss_27) and 140 mV for the pfet cascode (ss_m40).

### Figures over the corners

Schematic, `signoff sim signoff/csa.toml op ac loop noise tran --schematic --samples 0` at 0259558,
2026-12-24:

| corner | idd (uA) | open-loop gain at 10 Hz (dB) | PM (deg) | crossover (MHz) | ENC (e-) | INL+ (%) | INL- (%) | rise (ns) | gain at amp (mV/fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 8.69 | 76.6 | 83.9 | 1.91 | 32.1 | 0.02 | 0.23 | 106 | 240 |
| tt_m40 | 8.38 | 75.7 | 82.7 | 2.24 | 28.3 | 0.09 | 0.26 | 90 | 241 |
| ss_27 | 8.69 | 75.5 | 81.3 | 2.27 | 32.4 | 0.03 | 0.12 | 83 | 190 |
| ss_m40 | 8.38 | 73.6 | 79.8 | 2.63 | 31.2 | 0.07 | 0.09 | 71 | 191 |
| ff_27 | 8.69 | 73.6 | 86.8 | 1.53 | 31.9 | 0.03 | 0.52 | 138 | 304 |
| ff_m40 | 8.37 | 73.3 | 85.7 | 1.85 | 27.1 | 0.10 | 0.55 | 115 | 306 |
| sf_27 | 8.68 | 76.5 | 83.5 | 2.00 | 31.5 | 0.03 | 0.30 | 102 | 241 |
| sf_m40 | 8.34 | 76.8 | 82.3 | 2.30 | 28.4 | 0.11 | 0.33 | 89 | 242 |
| fs_27 | 8.70 | 74.7 | 85.2 | 1.63 | 32.7 | 0.01 | 0.17 | 121 | 238 |
| fs_m40 | 8.39 | 73.8 | 83.1 | 2.16 | 28.4 | 0.08 | 0.20 | 92 | 240 |

Extracted (capacitance only), `signoff run signoff/csa.toml --only drc,lvs,pex,spec -j 8` at 0259558,
2026-12-24, DRC and LVS clean:

| row | worst extracted figure | where |
|---|---|---|
| enc, enc_mc | 40.28 e-, 41.25 e- (limit 50) | fs_27, tt_27 sample 12 |
| inl_pos, inl_pos_mc | 0.13 %, 0.10 % | ff_27, tt_27 sample 20 |
| inl_neg, inl_neg_mc | 0.33 %, 0.20 % | ff_27, tt_27 sample 8 |
| idd, idd_mc | 8.69 uA, 9.08 uA | ff_27, tt_27 sample 10 (8.13 the least) |
| dc_gain, dc_gain_mc | 74.09 dB, 77.07 dB | ss_m40, tt_27 sample 15 |
| pm, pm_mc | 72.88 deg, 78.51 deg | ss_m40, tt_27 sample 6 |
| charge_gain | 169.9 to 245.7 mV/fC | ss_27 the least |
| idd_overload | 10.57 uA (limit 12) | sf_27, after -10 fC |
| area | 9663 um2 | bounding box |
| rise (stretch) | 130 ns | ff_27 |

At ss_m40 extraction costs 6.9 deg of pm, after the layout keeps `amp`, `in` and `gni` short (review
X9); the first layout of the same circuit lost 19 deg there. ENC by term at tt 27 C on the schematic
(`python3 -m also_sized.enc_terms --corner tt --temp 27` at 0259558): nfet input 25.6 e-, pfet input
15.4, second stage 9.6, reset 3.6, servo 3.2, bias and filters 3.1, cascodes 2.5, follower 2.3, 32.1 in
all; at fs_27 the second stage reads 10.6 e- of 32.7.

### Overload

The overload bench in the sign-off run above (extracted):

| corner | idd at rest (uA) | idd_overload (uA), after | recovery after +10 fC (ms) | recovery after -10 fC (ms) |
|---|---|---|---|---|
| ss_m40 | 8.373 | 10.42, -10 fC | 1.91 | 1.50 |
| sf_m40 | 8.340 | 10.49, -10 fC | 2.69 | 20.56 |
| fs_m40 | 8.388 | 10.30, -10 fC | 3.06 | 3.49 |
| tt_m40 | 8.375 | 10.39, -10 fC | 2.87 | 22.12 |
| ff_m40 | 8.367 | 10.30, -10 fC | 3.95 | 26.02 |
| ss_27 | 8.687 | 10.52, -10 fC | 6.73 | 5.81 |
| sf_27 | 8.681 | 10.57, -10 fC | 5.15 | 5.51 |
| fs_27 | 8.694 | 10.44, -10 fC | 5.77 | 6.67 |
| tt_27 | 8.688 | 10.45, -10 fC | 5.47 | 6.44 |
| ff_27 | 8.694 | 10.36, -10 fC | 4.70 | 6.72 |

The peak lies 1.7 to 2.2 uA over rest. On the first pair trial at ff_m40 a probe of each supply lead
put it 20 to 30 ns after -10 fC, while `amp` slewed to vdd: the pfet input adds 1.2 to 1.5 uA as `in`
drops 13 mV, and without `mfl` the follower added 2.1 uA charging its load. The tail bounds the
second stage: while `amp` slews `m2p` mirrors the whole tail, and once `amp` sits at vdd `m2p` has no
VSD left and the stage draws the tail alone. The servo still winds up while `amp` is clipped, so the
-10 fC recovery at tt_m40, sf_m40 and ff_m40 takes 20.6 to 26.0 ms, against 20.8 to 28.9 ms for `m2n`
(review V18).

### Start-up and crossings

`signoff sim signoff/csa.toml startup --schematic --samples 0` at 0259558 settles at every corner,
and the end of each run is the op bench's rest point (settled and rest_state 1): `amp` within 10 mV of
vref after 41.5 (ss_m40) to 362.8 ms (fs_27). The power-up surge peaks at 11.1 to 41.8 uA in the
first ms, against 64 to 108 uA for `m2n`. No operating point of a bench needs a `.nodeset`: where
Newton fails, ngspice's transient fallback now powers the cell up for 1 s (review X5).

`signoff sim signoff/csa_cross.toml op loop tran --samples 0` (extracted, capacitance only) at
0259558, 2026-12-24:

| corner | idd (uA) | PM (deg) | crossover (MHz) | gain at amp (mV/fC) | INL+ (%) | INL- (%) | rise (ns) | sense drop (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 8.69 | 79.6 | 1.48 | 204 | 0.09 | 0.19 | 101 | 114 |
| ss_m40, passives low | 8.35 | 82.4 | 1.58 | 248 | 0.10 | 0.27 | 94 | 87 |
| ss_27, passives low | 8.69 | 82.8 | 1.38 | 249 | 0.10 | 0.29 | 109 | 94 |
| ff_m40, passives high | 8.38 | 76.3 | 1.81 | 167 | 0.07 | 0.10 | 81 | 125 |
| ff_27, passives high | 8.68 | 78.2 | 1.50 | 166 | 0.09 | 0.15 | 98 | 134 |

Every row holds at the crossings.

## Circuit

The amplifier has two stages. The first stage is a current-reuse pair, so that the current that
flows through the pfet input also flows through an nfet input instead of through a current source
whose noise lands at `x`. The folded cascode it replaces read 46.9 to 60.9 e- extracted (design
review D7 and D13).

- First stage. The pfet input `min` drives `x` through the pfet cascode `mci`. The nfet input `mni`
  pulls `x` down through the nfet cascode `mcn` and the sense resistor `rse`. Its gate `gni` is
  coupled to `in` by `cc`, a 30 um MIM of 1.8 pF, so both inputs see the input signal and carry the
  same current. Their gm adds up to 256 uS at tt 27 C for 6.4 uA. `gni` is a high-impedance node
  with a gain of about 1e5 to `amp`, so the layout runs it between ground wires like `in` (D16).
- Servo. The nfet input's current is set by a slow loop, because a replica bias of the nfet gate
  followed the replica's threshold exponentially (D14). `rse` (17.45 um) carries the nfet branch
  and `rref` (twelve segments of 43.7 um, 30 times `rse`) carries a mirrored 0.22 uA from `mbx`,
  cascoded by `mbxc` (D15). Both hang from `x`. A pA transconductor (`msa`, `msb`, mirror `msd` and
  `msc`, tail `msta` over `mstb` on `vbk`) compares `xn` with `xr` and integrates the difference
  onto `gni`. At DC the nfet current is 30 times the reference, about 6.2 uA, and the nfet input
  adds no gain below about 10 Hz. Its sense drop is 88 to 134 mV over the corners and crossings.
- Cascode biases. `vcif` comes from a replica of the cascode (`mcir`, same type and L) over a
  triode pfet `mcit` with its gate at vss, fed by `mbc`. The cascode's source, the pfet input's
  drain, then tracks the pfet VSG over the corners (review row V4). `vcnf` comes from `mcnr` over
  three triode nfets `mcnta` to `mcntc`, fed by `mbcn` from the pfet mirror `mbp`/`mbpd`.
- Second stage. `m2n`, a regular-Vt nfet_01v8, feeds the pfet mirror `m2d`/`m2p` at 1 to 1, and
  `m2p` drives `amp` against the sink `m2s`. The stage does not invert. `m2n` puts `x` at 0.51 to
  0.66 V, which leaves the nfet stack room for its cascode, input and sense drop.
- Compensation. `cx` (28 um MIM, 1.6 pF) at `x` sets the dominant pole. A Miller capacitor cannot be
  used, because every node of the first stage is in phase with `amp`.
- Output. The follower `mfol` (nfet_03v3_nvt, w 1, l 0.6) drives `out` 24 mV below `amp` at tt_27
  on the extracted netlist. The schematic reads 43 mV above `amp` there, because w 1, l 0.6 sits on
  the corner of four of the kit's model bins and the two netlists fall in different ones
  (`signoff sim signoff/csa.toml op --samples 0`, with and without `--schematic`, on the tree of
  3a9e623, 2026-12-25). The README's Interface table gives the window over the corners.
- Reset. A Krummenacher pair (`mka` on `vref`, `mkb` on `amp`, both l 2) draws its tail `mkt`
  (I_K = 7.1 pA at tt 27 C). A mirror `mkd`/`mkc` returns the hold current to `in`, and `clc` (a 7 um
  MIM) filters that mirror for leakage compensation. The return is bounded to +-I_K/2. The pair was
  l 8 in the first version; its 7.5 fF of gate on `amp` held the crossover down and cost INL (D19).
- Bias filters. Every bias that reaches a signal device's gate (`vcif`, `vcnf`, `vbnf`) is filtered
  by a pseudo-resistor (`mrf*`), whose gate comes from a replica (`mrr*`) carrying 8 pA from `mrs*`,
  onto a MOS capacitor (`mcap*`) (design review D9). `vcnf` and `vbnf` use pfet_01v8 in their own
  wells. `vci` sits 0.07 to 0.35 V above vss at the cold corners, too low for a pfet's replica, so
  its filter is an nfet_01v8 pair fed by an 8 pA pfet source on `kb1`; a pfet filter there left
  `vcif` unsettled for 37 s after power-up at sf_m40 (review row V7).

| device | type | w (um) | l (um) | fingers | d | g | s | b |
|---|---|---|---|---|---|---|---|---|
| min | pfet_01v8_lvt | 4 | 0.5 | 20 | ic | in | vdd | vdd |
| mci | pfet_01v8_lvt | 4 | 1 | 10 | x | vcif | ic | vdd |
| mni | nfet_01v8_lvt | 1 | 0.26 | 28 | nc | gni | vss | vss |
| mcn | nfet_01v8_lvt | 1 | 0.5 | 28 | xn | vcnf | nc | vss |
| msa, msb | nfet_01v8 | 2 | 8 | 1 | sd, gni | xn, xr | st | vss |
| msd, msc | pfet_01v8 | 2 | 8 | 1 | sd, gni | sd | vdd | vdd |
| mbxc, mbx | nfet_01v8_lvt | 1, 2 | 0.5, 8 | 1 | xr, xbc | vcnf, ibias | xbc, vss | vss |
| m2n | nfet_01v8 | 0.42 | 1 | 6 | m2d | x | vss | vss |
| m2d, m2p | pfet_01v8_lvt | 1 | 0.35 | 3 | m2d, amp | m2d | vdd | vdd |
| m2s | nfet_01v8_lvt | 2 | 8 | 3 | amp | vbnf | vss | vss |
| mfol | nfet_03v3_nvt | 1 | 0.6 | 1 | vdd | amp | out | vss |
| mka, mkb | nfet_01v8 | 0.42 | 2 | 1 | in, kd | vref, amp | ks | vss |
| mkd, mkc | pfet_01v8 | 0.42 | 8 | 1 | kd, in | kd | vdd | vdd |

The sizer has since redrawn `min` with 19 fingers and `mni` with 27 from their gm/ID targets
(doc/sizing.md); the figures in this note are of the hand design's 20 and 28.

cells/csa.json held all 51 transistors (200 fingers), the 13 resistors and the 5 capacitors, and lists `gni` under
`shielded`. Cf and Ctest are 1.27 um square cap_mim_m3_1.

## Current split

`ibias` takes 0.22 uA from the bench. At tt, 27 C:

| branch | current (uA) |
|---|---|
| pfet input (nfet input 6.23 plus the servo reference 0.21) | 6.44 |
| second stage, mirror input | 0.42 |
| second stage, output | 0.67 |
| follower | 0.22 |
| ibias reference | 0.22 |
| pfet cascode bias | 0.22 |
| nfet cascode bias and its pfet mirror | 0.45 |
| reset chain (mk1 7 nA, tail and filter replicas 8 pA each) | 0.01 |
| total, idd_ua | 8.64 |

idd is 8.32 to 8.76 uA over the ten corners and 7.86 to 9.15 uA over the 30 samples, extracted. The
nfet input's current does not follow the corners, because the servo sets it from a resistor ratio.

## Headroom

The op bench moves the bench's vref by 325 mV each way, which puts `amp` at the edges of the window
(0.275 and 0.925 V), and prints every margin there. The 1 fC step reaches 310 mV at ff_m40 with
capacitors low (193 mV at ss_27), so the window holds the worst excursion with 15 mV to spare; the
loop has 83 deg of margin there and does not overshoot. The first stage sees only the swing of `x`,
about 20 mV for 1 fC. Margins in mV, at rest unless marked:

| corner | pfet input | pfet cascode, low edge | nfet cascode, low edge | nfet input | sense drop | second-stage sink, low edge | second-stage source, high edge |
|---|---|---|---|---|---|---|---|
| tt_27 | 188 | 472 | 207 | 219 | 114 | 278 | 270 |
| tt_m40 | 164 | 432 | 353 | 146 | 106 | 277 | see below |
| ss_27 | 297 | 323 | 186 | 268 | 126 | 277 | 272 |
| ss_m40 | 294 | 265 | 350 | 174 | 117 | 276 | see below |
| ff_27 | 141 | 566 | 207 | 186 | 101 | 279 | 269 |
| ff_m40 | 117 | 518 | 346 | 126 | 93 | 278 | see below |
| sf_27 | 301 | 394 | 193 | 199 | 114 | 276 | see below |
| sf_m40 | 297 | 336 | 329 | 132 | 106 | 276 | see below |
| fs_27 | 154 | 494 | 193 | 245 | 114 | 279 | 269 |
| fs_m40 | 129 | 432 | 371 | 163 | 106 | 278 | 269 |

At five corners the op bench cannot hold `amp` at the high edge. A vref of 0.925 V lies beyond what
the reset pair can follow from `in`, the reset leaves regulation and `amp` runs to the supply, so
the bench's high-edge figures there are not margins (design review D11). The circuit itself holds
vref at 0.6 V and reaches that edge with charge; the tran bench covers it, and the review of the
change checked the margins at the peak of a real step. The crossings of passives against transistors are below.

## Figures over the corners (schematic)

| corner | idd (uA) | open-loop gain at 10 Hz (dB) | open-loop gain at 1 Hz (dB) | PM (deg) | crossover (MHz) | ENC (e-) | ENC, full shot (e-) | INL+ (%) | INL- (%) | rise (ns) | gain at amp (mV/fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 8.64 | 80.4 | 75.7 | 81.1 | 1.99 | 33.3 | 35.2 | 0.09 | 0.22 | 101 | 244 |
| tt_m40 | 8.44 | 80.4 | 79.6 | 79.0 | 2.54 | 29.0 | 33.3 | 0.23 | 0.26 | 79 | 245 |
| ss_27 | 8.73 | 82.5 | 77.6 | 77.6 | 2.41 | 34.1 | 35.6 | 0.05 | 0.10 | 76 | 193 |
| ss_m40 | 8.52 | 81.7 | 81.4 | 75.0 | 3.04 | 32.2 | 37.9 | 0.20 | 0.09 | 59 | 195 |
| ff_27 | 8.54 | 76.2 | 71.5 | 84.8 | 1.51 | 33.0 | 35.1 | 0.16 | 0.48 | 142 | 308 |
| ff_m40 | 8.34 | 76.5 | 74.7 | 82.7 | 2.02 | 27.7 | 30.9 | 0.27 | 0.53 | 108 | 310 |
| sf_27 | 8.76 | 81.2 | 76.6 | 80.9 | 2.11 | 32.7 | 34.7 | 0.09 | 0.26 | 97 | 244 |
| sf_m40 | 8.54 | 82.0 | 81.4 | 79.1 | 2.58 | 29.0 | 33.4 | 0.24 | 0.32 | 80 | 246 |
| fs_27 | 8.46 | 77.0 | 72.0 | 83.9 | 1.46 | 34.1 | 35.8 | 0.13 | 0.16 | 131 | 239 |
| fs_m40 | 8.32 | 78.1 | 76.8 | 79.3 | 2.39 | 29.4 | 33.4 | 0.22 | 0.22 | 81 | 244 |

The dc_gain row reads the ac bench's open-loop gain at 10 Hz. Below about 10 Hz the servo holds the
nfet input's current, so the 1 Hz figure is the pfet input alone; it stays above 71 dB.

On the extracted netlist every binding row is met at all ten corners and in all 30 samples. These
figures come from `signoff run signoff/csa.toml -j 5` in a clone of 4ae3395 on 2026-12-23, after the
`vbnf` filter became an nfet pseudo-resistor (design review V16); the schematic table above is of
2b09bf2, which differs only in that filter.

| row | worst extracted figure | where |
|---|---|---|
| enc | 43.5 e- (limit 50) | fs_27 (34.5 at ff_m40 the least) |
| enc_mc | 44.3 e- (limit 50) | tt_27, sample 24 (41.5 the least) |
| inl_pos, inl_pos_mc | 0.17 %, 0.12 % | ff_m40, tt_27 |
| inl_neg, inl_neg_mc | 0.42 %, 0.24 % | ff_m40, tt_27 |
| idd, idd_mc | 8.76 uA, 9.15 uA | sf_27, tt_27 sample 21 (7.86 the least) |
| dc_gain, dc_gain_mc | 77.9 dB, 80.6 dB | ff_27, tt_27 |
| pm, pm_mc | 66.1 deg, 75.7 deg | ss_m40, tt_27 |
| charge_gain | 172.3 to 236.8 mV/fC | ss_27 the least, ff_m40 the greatest |
| area | 8748 um2 | bounding box (the 5000 um2 goal is missed) |
| rise (stretch) | 131 ns (limit 440) | fs_27 |

With the old pfet filter, whose replica carried under 1.4 pA at the cold corners, the sign-off at
2b09bf2 read ENC 43.9 e-, INL- 0.21 %, open-loop gain at 10 Hz 75.7 dB and PM 65.3 deg at worst.
With the new filter the 1 fC peak at the shaper rises 6 % at ff_m40 and INL- there from 0.14 to
0.42 %. `vbnf` biases both the second-stage sink and the follower sink, but the path by which its filter
moves the step has not been traced.

Extraction adds about 25 % to ENC, against 7 % for the folded cascode. `in` carries 66 fF of wiring
to the supplies and `gni` 60 fF, about 30 fF of it the bottom plate of `cc`, and both add to the
input capacitance. The remaining coupling into `gni` (1.5 fF from `x`, 0.3 fF from `amp`) closes a
local loop around the nfet input that lowers the loop gain at the shaper's frequencies (design
review D22). The charge gain is lower extracted for the same reason and because wiring adds about
0.4 fF beside Cf.

## Crossings

sky130 moves resistors and capacitors together, so the crossings that the corners allow are ss
transistors with passives low and ff transistors with passives high. signoff/csa_cross.toml holds
them at -40 and 27 C. The run was `signoff sim signoff/csa_cross.toml op loop tran --samples 0` on
the extracted netlist (capacitance only), in a clone of 4ae3395 on 2026-12-23:

| corner | idd (uA) | PM (deg) | crossover (MHz) | gain at amp (mV/fC) | INL+ (%) | INL- (%) | rise (ns) | sense drop (mV) | least first-stage VDS (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 8.64 | 77.3 | 1.49 | 200 | 0.11 | 0.22 | 100 | 114 | 188 (pfet input) |
| ss_m40, passives low | 8.50 | 78.7 | 1.77 | 247 | 0.13 | 0.31 | 84 | 88 | 174 (nfet input) |
| ss_27, passives low | 8.74 | 81.7 | 1.42 | 241 | 0.13 | 0.29 | 102 | 95 | 217 (nfet cascode, low edge) |
| ff_m40, passives high | 8.35 | 70.9 | 1.90 | 170 | 0.09 | 0.16 | 82 | 125 | 117 (pfet input) |
| ff_27, passives high | 8.53 | 76.0 | 1.43 | 163 | 0.10 | 0.17 | 104 | 134 | 141 (pfet input) |

Every row holds at the crossings. The charge gain spans 163 to 247 mV/fC, inside the 125 to 500
mV/fC of the charge_gain row, and the phase margin is lowest at ff -40 C with capacitors high (70.9
deg). The op bench's high edge fails at ff_m40 with passives high, which is the bench limit of
design review D11, not a margin of the circuit. The same run at fc0b8d6's circuit, before the
`vbnf` filter change (V16), gave PM 70.3 deg or more, 160 to 239 mV/fC and INL 0.18 % or less, and
its high edge failed at the two ss crossings as well.

## Extraction with R and C

`make pex` extracts wire resistance as well as capacitance (signoff/csa_rc.toml), which adds 14,029
wire resistors to the csa netlist. The benches ran on that netlist with `signoff sim
signoff/csa_rc.toml op ac loop noise --corner tt_27,sf_27,ff_27,ss_m40,fs_27 --samples 0` and
`signoff sim signoff/csa_rc.toml tran --corner tt_27,ff_27,ss_27,fs_27 --samples 0`, in a clone of
fc0b8d6 with the configuration of 6ea7a5b, on 2026-12-23. The tran bench kept its full list of 21
charges, about 60 s per charge step and 21 minutes a corner. The corners are tt_27 and the worst
corner of each row in the sign-off at 2b09bf2, whose capacitance-only figures stand beside them.
Both are of the circuit before the `vbnf` filter change of 4ae3395:

| row | corner | C only | R and C | change |
|---|---|---|---|---|
| enc (e-) | tt_27 | 42.72 | 42.89 | +0.4 % |
| enc (e-) | fs_27 | 43.90 | 44.05 | +0.3 % |
| idd (uA) | tt_27 | 8.643 | 8.624 | -0.2 % |
| idd (uA) | sf_27 | 8.758 | 8.739 | -0.2 % |
| dc_gain (dB) | tt_27 | 79.59 | 79.59 | 0.00 dB |
| dc_gain (dB) | ff_27 | 75.65 | 75.66 | +0.01 dB |
| pm (deg) | tt_27 | 77.66 | 77.78 | +0.12 deg |
| pm (deg) | ss_m40 | 65.28 | 65.43 | +0.15 deg |
| inl_pos (%) | tt_27 | 0.097 | 0.097 | 0.000 |
| inl_pos (%) | ff_27 | 0.142 | 0.142 | 0.000 |
| inl_neg (%) | tt_27 | 0.144 | 0.142 | -0.002 |
| inl_neg (%) | ff_27 | 0.215 | 0.214 | -0.001 |
| charge_gain (mV/fC) | tt_27 | 195.2 | 195.1 | -0.1 % |
| charge_gain (mV/fC) | ss_27 | 169.9 | 169.8 | -0.1 % |
| rise (ns) | tt_27 | 100.3 | 100.6 | +0.3 % |
| rise (ns) | ff_27 | 116.4 | 116.8 | +0.3 % |
| rise (ns) | fs_27 | 129.2 | 129.5 | +0.3 % |

The wires of the csa are short and carry nA to uA, so their resistance moves no figure by more than
0.4 %. The sign-off and CI keep the capacitance-only netlist, because the tran bench on the R and C
netlist would push `signoff run` past CI's hour. The rows under mismatch (the _mc rows) were not run
on the R and C netlist.

## Start-up and supply steps

The start-up bench ramps vdd from 0 to 1.2 V in 1 us with every node discharged, runs for 6 s, and
takes the last moment that `amp` lies more than 10 mV from vref and idd more than 5 % from its final
value. It then compares the end of the run with the op bench's rest point. The figures come from
`signoff sim signoff/csa.toml startup --samples 0` on the extracted netlist (capacitance only),
cold and slow corners first, in a clone of 4ae3395 on 2026-12-23:

| corner | amp settled (ms) | idd settled (ms) | idd at the end (uA) | op idd (uA) | amp at the end (V) | idd peak (uA) |
|---|---|---|---|---|---|---|
| ss_m40 | 36.5 | 44.1 | 8.525 | 8.525 | 0.6026 | 64.2 |
| sf_m40 | 38.2 | 36.2 | 8.538 | 8.537 | 0.6021 | 70.7 |
| fs_m40 | 106.3 | 106.5 | 8.318 | 8.318 | 0.6049 | 88.1 |
| tt_m40 | 76.7 | 79.6 | 8.439 | 8.439 | 0.6035 | 85.9 |
| ff_m40 | 137.8 | 142.2 | 8.337 | 8.337 | 0.6042 | 108.2 |
| ss_27 | 249.8 | 261.9 | 8.729 | 8.729 | 0.6021 | 68.5 |
| sf_27 | 166.0 | 179.4 | 8.758 | 8.758 | 0.6016 | 66.0 |
| fs_27 | 323.5 | 323.2 | 8.463 | 8.463 | 0.6048 | 78.0 |
| tt_27 | 242.6 | 250.6 | 8.643 | 8.643 | 0.6032 | 87.9 |
| ff_27 | 234.9 | 242.2 | 8.541 | 8.541 | 0.6040 | 91.3 |

Every corner settles to the op bench's rest point, with idd within 0.001 % and `amp`, `x` and `gni`
within 0.001 mV. The slow part is the servo's pA tail charging `gni`, 0.04 to 0.32 s. Before
4ae3395 idd took 2.1 s at sf_m40, because the replica of the `vbnf` filter had no drive cold (design
review V16). The supply surge of V8 shows in the idd peak, 64 to 108 uA. A 5 us time step over the
first 0.6 s moved the settle times of the earlier circuit by less than 0.25 %.

The vdd step bench starts from the rest point and steps vdd by a 10 ns edge. It searches for the
largest step each way after which `amp` is back within 10 mV of vref, and idd within 5 % of the rest
current at the new supply, within a window, and then runs a 10 % step for 1 s. The figures come from
`signoff sim signoff/csa.toml vstep --samples 0` in a clone of 4ae3395 on 2026-12-23:

| corner | largest step back within 100 us, up / down (mV) | within 3 ms, up / down (mV) | +10 %: amp / idd back (ms), idd peak (uA) | -10 %: amp / idd back (ms) |
|---|---|---|---|---|
| tt_27 | 0.32 / 0.56 | 8.0 / 8.5 | 92 / 102, 103 | 79 / 116 |
| sf_m40 | 2.12 / 2.35 | 8.3 / 8.5 | 31 / 37, 106 | 37 / 50 |
| ss_m40 | 3.08 / 4.03 | 10.8 / 10.8 | 23 / 26, 97 | 27 / 35 |
| ff_27 | 0.38 / 0.71 | 8.4 / 8.9 | 82 / 91, 115 | 64 / 103 |
| fs_27 | 0.24 / 0.63 | 8.0 / 8.5 | 108 / 110, 99 | 81 / 126 |

The cell never loses its operating point: a 10 % step either way ends at the rest point of the new
supply at all five corners, with idd within 0.001 % and `amp` within 0.001 mV. The pfet input's
source is vdd while the detector returns to ground, so a vdd step reaches the input as a charge of
about Cdet times the step, 0.5 fC per mV. Up to 0.2 to 4 mV the reset returns it within 100 us like
a small pulse. Up to about 8 to 11 mV it takes 0.3 to 1.2 ms. Beyond that the nfet input's current
is more than 5 % off and only the servo corrects it, which takes tens of ms (design review V17).

## Overload

The overload bench injects +1, -1, +3 and -3 fC 5 ms apart from 100 us, then +10 fC at 20.1 ms and
-10 fC at 40.1 ms, in one run of 80.1 ms. Its post script takes the peak of the supply current (vdd
and ibias) over 5 ms after each charge, and the time that `amp` needs to return within 2.5 mV (1 % of
full scale) of its rest level after each of the two largest charges, within the 20 ms and 40 ms that
follow them. The figures come from `signoff sim signoff/csa.toml overload -j 8` on the extracted
netlist (capacitance only) of 445ed06 with the bench's gear integration, on 2026-12-24; the sign-off
of 72b3fb2 with the trapezoidal deck read the same peaks within 1 % (56.5 to 126.3 uA):

| corner | idd at rest (uA) | idd_overload (uA), after | recovery after +10 fC (ms) | recovery after -10 fC (ms) |
|---|---|---|---|---|
| ss_m40 | 8.626 | 59.4, -10 fC | 1.70 | 1.39 |
| sf_m40 | 8.655 | 85.7, -10 fC | 2.39 | 21.17 |
| fs_m40 | 8.343 | 87.4, -10 fC | 2.68 | 2.74 |
| tt_m40 | 8.510 | 102.4, -10 fC | 2.53 | 20.78 |
| ff_m40 | 8.377 | 126.0, -10 fC | 3.47 | 28.89 |
| ss_27 | 8.782 | 56.5, -10 fC | 6.20 | 5.81 |
| sf_27 | 8.822 | 69.3, -10 fC | 4.71 | 4.82 |
| fs_27 | 8.424 | 74.5, -10 fC | 5.27 | 5.79 |
| tt_27 | 8.666 | 79.3, -10 fC | 4.98 | 5.45 |
| ff_27 | 8.526 | 96.1, -10 fC | 4.26 | 5.34 |

The peak comes after -10 fC at every corner: `amp` clips at vdd, the charge the loop cannot take
stays on `in`, the first stage drives `x` to about 1.1 V and `m2n`, which has no limit, draws 57 to 126 uA through the mirror until the reset has taken the charge back (review row V8). Recovery is the
reset's return: with `amp` at a rail the Krummenacher pair is fully unbalanced and returns at most
I_K/2, 3.53 pA at tt 27 C (the spec file's reset tail of 7.06 pA), so 10 fC takes at least 10 fC /
3.53 pA = 2.83 ms, against 4.98 ms (+10 fC) and 5.47 ms (-10 fC) measured at tt_27. The hand
figure is a lower bound: the pair returns less than I_K/2 once it leaves full unbalance, and the last
mV follow the reset's own time constant; the gap, a factor 1.8 to 1.9, is not analysed further here. At tt_m40, sf_m40 and ff_m40 the -10 fC recovery takes 21 to 29 ms, because the servo winds up while
`amp` sits at vdd (review row V18).

### Trial limits on the schematic

Eighteen changes to the second stage, each run with `signoff sim signoff/csa.toml` and the op, loop,
tran, noise, overload and window benches (not every trial ran every bench) on the schematic of
291df77 with the change made in cells/csa.json, at all ten corners, on 2026-12-24. "Limiter n" is an
nfet_01v8_lvt of n fingers w 2 l 8 on `vbnf` in the source of `m2n` (n units of the bias current);
"1:2" and "1:4" are mirrors with `m2d` and `m2n` cut to a half or a quarter of their fingers, so that
`m2p` carries 2 or 4 times the current of `m2n`. The Y trials give back the loop bandwidth that the
limiter takes by a smaller `cx` (28 by 28 um as drawn). amp top is the highest `amp` for -2 fC, which must
reach the window's 0.925 V. Each figure is the worst of the corners run, with the corner.

| trial | change | idd_overload (uA) | amp top (V) | inl_neg (%) | ENC (e-) | pm (deg) | idd (uA) |
|---|---|---|---|---|---|---|---|
| none | 291df77 as signed off | 101.8 ff_27 | 0.985 ss_27 | 0.53 ff_m40 | 33.79 fs_27 | 74.96 ss_m40 | 8.82 sf_27 |
| A6 | limiter 6 | 11.80 sf_27 | 0.852 sf_m40 | | | 88.37 fs_m40 | 8.83 sf_27 |
| K2N3 | 1:2, limiter 3 | | 0.852 sf_m40 | | | | |
| K2N4 | 1:2, limiter 4 | 11.47 sf_27 | 0.955 ss_m40 | 1.23 sf_m40 | 34.81 fs_27 | 85.64 fs_m40 | 8.46 sf_27 |
| K2N5 | 1:2, limiter 5 | 11.63 sf_27 | | | | 84.21 fs_m40 | 8.46 sf_27 |
| K2N40 | 1:2, limiter 40 (no limit in use) | 27.91 ff_m40 | 0.984 ss_27 | 0.57 ff_m40 | | | |
| K4r25 | 1:4, limiter of one w 5 finger | 11.37 sf_27 | 0.973 ss_m40 | 0.86 ff_m40 | 37.15 fs_27 | | |
| K4r3 | 1:4, limiter of one w 6 finger | 11.48 sf_27 | 0.977 ss_m40 | 0.76 ff_m40 | 37.19 fs_27 | | |
| P6 | pfet limit between `m2d` and `m2n` (4 fingers w 1 l 0.35), its gate from a two-pfet replica on a w 3 l 8 sink | 12.97 fs_m40 | operating point lost at sf_m40 (idd 2.98 uA) | | | | 9.15 sf_27 |
| P5 | as P6, sink w 2.5 | 12.68 ff_27 | operating point lost at sf_m40 | | | | 9.10 sf_27 |
| P5L | as P5, every L 0.5 | 13.04 ff_27 | operating point lost at sf_m40 and ss_m40 | | | | 9.18 ss_27 |
| A6L | A6, `m2d` and `m2p` L 0.5 | 12.10 sf_27 | 0.900 sf_m40 | 3.04 sf_m40 | 35.94 ss_27 | 84.32 fs_27 | 8.94 sf_27 |
| K2N4L | K2N4, `m2d` and `m2p` L 0.5 | 11.85 sf_27 | 0.970 ss_m40 | 0.90 ff_m40 | 36.99 ss_27 | 79.87 fs_27 | 8.52 sf_27 |
| K2N5L | K2N5, `m2d` and `m2p` L 0.5 | 12.06 sf_27 | 0.979 ss_m40 | 0.73 ff_m40 | 36.78 ss_27 | 77.27 ss_27 | 8.52 sf_27 |
| X1 | 1:2 with `m2d` 3 and `m2p` 6 fingers at L 0.5, `m2n` 4, limiter 4 | 11.78 sf_27 | 0.969 ss_m40 | 0.93 ff_m40 | 36.59 ss_27 | 79.97 fs_27 | 8.51 sf_27 |
| X3 | X1 with the limiter's fingers w 2.25 | 11.89 sf_27 | 0.975 ss_m40 | 0.82 ff_m40 | 36.49 ss_27 | 78.53 ss_27 | 8.51 sf_27 |
| Y1 | K2N4, `cx` 22 by 22 um | 12.24 ff_m40 | 0.955 ss_m40 | 1.02 ff_m40 | 34.49 fs_27 | 81.94 fs_m40 | 8.46 sf_27 |
| Y2 | K2N4, `cx` 20 by 20 um | 12.71 ff_m40 | 0.956 ss_m40 | 0.98 ff_m40 | 34.42 fs_27 | 80.10 fs_m40 | 8.46 sf_27 |
| Y3 | K2N5, `cx` 22 by 22 um | 12.51 sf_m40 | 0.968 ss_m40 | 0.85 ff_m40 | 34.55 fs_27 | 79.98 fs_m40 | 8.46 sf_27 |

The "none" row's overload figure came from the same bench with -10 fC at 32.1 ms (an earlier
version of the deck); its peak lies within 30 ns of the charge and does not depend on the spacing.
Every limit that holds 12 uA and keeps `amp` top above 0.925 V loses INL or ENC by more than the
issue allows (0.1 % and 1 e- of the present worst): review row V8 gives the reason. In K2N4 at sf_27 and
ss_m40 the peak lies 30 ns after -10 fC, with `amp` still near 0.72 V, and the current falls back to
within 0.5 uA of rest by 0.5 us. At that moment `in` has dropped about 20 mV, which opens the pfet
input, and the follower charges the 100 fF load as `amp` slews; by this reading of the trace (no
device current was probed) these add some 2 to 3 uA whatever the limit, so a limit leaves about 1 uA
for the second stage's own surge; the probe of the second round (Where the peak goes) measures them.

### Where the peak goes

A probe split the supply current by branch after -10 fC from rest: a copy of the schematic of
445ed06 with zero-volt sources in the supply leads of `min` (the pfet input), `m2d` (or its limiter),
`m2p` and `mfol` (and of the limiters where a trial has them), driven by the overload bench's circuit with one -10 fC charge at 20 us, `tran 1n 23u
0 0.1u` with `.options method=gear`, through `signoff sim ... --schematic` at all ten corners on
2026-12-24. It is not a bench of the repository and feeds no row. For trial F1 (below), at the peak,
60 to 115 ns after the charge, with `amp` within 5 mV of the rail:

| corner | rest (uA) | peak (uA) | pfet input | `m2d` | `m2p` | follower | the rest of the cell |
|---|---|---|---|---|---|---|---|
| tt_27 | 8.53 | 12.86 | +1.04 | +2.04 | +0.28 | +0.51 | +0.46 |
| sf_27 | 8.62 | 13.22 | +1.16 | +1.90 | +0.40 | +0.47 | +0.67 |
| ff_27 | 8.44 | 13.23 | +1.01 | +2.25 | +0.40 | +0.50 | +0.63 |
| sf_m40 | 8.39 | 12.88 | +1.28 | +1.70 | +0.39 | +0.46 | +0.66 |

The pfet input's share is the charge itself: -10 fC on 500 fF drops `in` by 16 mV before the loop
can answer, and with `amp` at the rail it stays there until `x` has risen far enough to starve the
input's cascode (about 0.5 us). gm 110 uS times 16 mV is 1.8 uA by hand; the probe reads 0.9 to 1.6
uA, because `x` is already rising. The last column is the charge drawn from vdd by nodes that fall
(the mirror's gate, the limiter's drain) and the servo's and reset's answer; the follower column is
`mfol` charging the 100 fF load as `amp` slews. So, whatever limits the second stage, about 2 to 2.5
uA come on top of the rest current of 8.2 to 8.8 uA within 100 ns of an overload, and the second
stage's diode has about 1 uA left above its own rest current of 0.3 to 0.85 uA. The window needs
`m2d` to carry up to 1.5 uA (sf_m40, interpolated between -1 and -2 fC in the same probe on the
unchanged cell), so
a limit must sit within a factor of about 1.5 above the current the signal needs, and must be sharp
there.

The probe also showed that the overload bench, integrating with ngspice's default trapezoidal rule
and steps up to 2 us, rang by up to 1.9 uA point to point once `amp` sat at the rail (F1 at ff_27:
13.72 uA against 13.23 uA with `method=gear`). The bench now integrates with gear. Where the
peak is the surge itself (57 to 126 uA, the table above) the two rules agree within 1 %; the first
round of trials ran the trapezoidal deck, which may read their peaks near 12 uA up to 2 uA high.

### Second round of trial limits

Run as the first round (`signoff sim signoff/csa.toml` on the schematic of 445ed06 with the change
made in cells/csa.json, all ten corners, 2026-12-24); the G trials with the gear overload deck, the
others with the trapezoidal one. "Diode limit n" is a pfet_01v8_lvt of n fingers w 4 l 4 on `vbp`
(n times the 0.22 uA reference) in the source of `m2d` alone, so that `m2p` still follows
the mirror's gate when `m2n` pulls it down; "follower limit n" is the same device in the drain of
`mfol`. Rule figures of the unchanged schematic: ENC 33.79 e- (fs_27), pm 74.96 deg (ss_m40), inl_neg
0.53 % (ff_m40), idd 8.82 uA (sf_27).

| trial | change | idd_overload (uA) | amp top (V) | inl_neg (%) | ENC (e-) | pm (deg) | idd (uA) |
|---|---|---|---|---|---|---|---|
| A12 | limiter 12 in the source of `m2n` | 14.31 ff_27 | 0.972 ss_m40 | 0.89 ff_m40 | 33.70 fs_27 | 83.33 ss_m40 | |
| A14 | limiter 14 | 15.22 ff_27 | 0.975 ss_m40 | 0.82 ff_m40 | 33.74 fs_27 | 82.12 ss_m40 | |
| A18 | limiter 18 | 17.20 ff_27 | 0.979 ss_m40 | 0.74 ff_m40 | 33.79 fs_27 | 80.43 ss_m40 | |
| M12 | limit 12 in the common source of `m2d` and `m2p` | operating point lost (`x` 1.17 V, `amp` 0.36 V, 17 to 21 uA at 27 C) | | | | | |
| B12 | diode limit 12 | 13.67 sf_m40 | 0.989 ss_27 | 0.44 ff_m40 | 34.56 ss_27 | 67.83 ss_m40 | 8.64 sf_27 |
| B8 | diode limit 8 | 13.98 sf_m40 | 0.990 ss_27 | 0.42 ff_m40 | 34.99 ss_27 | 64.72 ss_m40 | 8.58 sf_27 |
| B8X | B8, `cx` 34 by 34 um | 13.23 sf_m40 | 0.990 ss_27 | 0.43 ff_m40 | 35.81 ss_27 | 71.60 ss_m40 | 8.58 sf_27 |
| B8Y | B8, `cx` 38 by 38 um | 12.82 sf_m40 | 0.990 ss_27 | 0.44 ff_m40 | 36.44 ss_27 | 74.79 ss_m40 | 8.58 sf_27 |
| B10X | diode limit 10, `cx` 34 | 13.17 sf_m40 | 0.989 ss_27 | 0.44 ff_m40 | 35.45 ss_27 | 73.05 ss_m40 | 8.62 sf_27 |
| B10Y | diode limit 10, `cx` 38 | 12.73 sf_m40 | 0.989 ss_27 | 0.46 ff_m40 | 36.00 ss_27 | 76.04 ss_m40 | 8.62 sf_27 |
| C8 | diode limit 8, and 13 in the source of `m2p` | 14.12 sf_m40 | 0.991 ss_27 | 0.41 ff_m40 | 35.15 ss_27 | 58.59 ss_m40 | 8.77 sf_27 |
| C9 | 9 and 15 | 14.04 ss_m40 | 0.990 ss_27 | 0.41 ff_m40 | 34.96 ss_27 | 60.82 ss_m40 | 8.77 sf_27 |
| C8b | 8 and 20 | 14.09 sf_m40 | 0.990 ss_27 | 0.41 ff_m40 | 35.03 ss_27 | 60.94 ss_m40 | 8.69 sf_27 |
| F1 | diode limit 10, follower limit 3 | 13.72 ff_27 | 0.989 ss_27 | 0.46 ff_m40 | 34.63 ss_27 | 66.27 ss_m40 | 8.62 sf_27 |
| F2 | F1, `cx` 32 | 13.33 ff_m40 | 0.989 ss_27 | 0.46 ff_m40 | 35.10 ss_27 | 70.60 ss_m40 | 8.62 sf_27 |
| F3 | diode limit 9, follower limit 3, `cx` 32 | 12.99 ff_m40 | 0.989 ss_27 | 0.46 ff_m40 | 35.23 ss_27 | 69.77 ss_m40 | 8.60 sf_27 |
| F4 | F1, `cx` 30 | 13.38 fs_m40 | 0.989 ss_27 | 0.46 ff_m40 | 34.86 ss_27 | 68.57 ss_m40 | 8.62 sf_27 |
| G1 | diode limit 8, follower limit 2 | 12.54 ff_27 | 0.990 ss_27 | 0.47 ff_m40 | 34.86 ss_27 | 64.29 ss_m40 | 8.58 sf_27 |
| G2 | G1, `cx` 32 | 12.32 ff_m40 | 0.990 ss_27 | 0.47 ff_m40 | 35.39 ss_27 | 68.90 ss_m40 | 8.58 sf_27 |
| G3 | diode limit 7, follower limit 2, `cx` 30 | 12.23 ff_27 | 0.990 ss_27 | 0.46 ff_m40 | 35.31 ss_27 | 65.41 ss_m40 | 8.56 sf_27 |
| G4 | diode limit 6, follower limit 2 | 12.02 ff_27 | 0.992 ss_27 | 0.46 ff_m40 | 35.26 ss_27 | 61.13 ss_m40 | 8.54 sf_27 |
| G5 | G4, `cx` 36 by 36 um | 11.51 ff_27 | 0.991 ss_27 | 0.46 ff_m40 | 36.62 ss_27 | 69.84 ss_m40 | 8.54 sf_27 |
| G6 | G4, `cx` 40 by 40 um | 11.62 ff_27 | 0.990 ss_27 | 0.47 ff_m40 | 37.41 ss_27 | 72.99 ss_m40 | 8.54 sf_27 |

M13 and M14 (13 and 14 fingers) lost the operating point as M12 did. G5 is the one trial under
12 uA at every corner: it loses 5.1 deg of phase margin and gains 2.8 e- of ENC on the schematic.
Extracted, where the present pm is 65.27 deg (ss_m40), the same loss would leave about 60 deg against
the row's 60.

A limit in the source of `m2d` alone keeps the window and improves INL, because `m2p` still follows
the mirror's gate. But it is not neutral below its limit: in weak inversion its drop, Ut ln(1/(1 - r))
at a fraction r of the limit, adds to `m2p`'s VSG, so the mirror's small-signal gain rises by about
1 + r/(n (1 - r)), the loop's crossover rises with it and the phase margin falls by 7 to 14 deg.
Giving the margin back with a larger `cx` lowers the first stage's gain at the shaper's frequencies,
and the second stage's noise (11.7 e- of the 33.3 e- at tt_27, ENC by term below) grows with it: the
margin comes back only at 2 to 2.7 e- of ENC. A matching limit on `m2p` raises the output
resistance at `amp` and moves the output pole down (C trials, 59 to 61 deg). One limit on both
(M12) lets the diode take all of it, so `m2p` cannot hold `amp` and the loop loses its operating
point. With the charge's own 2 to 2.5 uA on top of the rest current, every trial that comes under
12 uA needs the limit within the factor of 1.5 of the signal's need where the weak-inversion limit
is soft; none kept the phase margin within 1 deg and ENC within 1 e- of the present worst.

## ENC by term

At tt, 27 C on the schematic (ngspice's own integral through the same CR-RC, 33.3 e- in total):

| term | devices | ENC (e- rms) |
|---|---|---|
| nfet input | mni | 26.1 |
| pfet input | min | 15.7 |
| second stage | m2n, m2d, m2p, m2s | 11.7 |
| reset | mk* | 3.8 |
| bias and filters | mb*, mcir, mcit, mcnr, mcnt*, mrf*, mrr*, mrs*, mcap* | 3.6 |
| servo | ms*, rse, rref* | 3.3 |
| cascodes | mci, mcn | 2.2 |
| follower | mfol, mfsink | 2.2 |

At fs 27 C, the worst corner extracted, the terms are the same within 1 e- but for the second stage
(13.5 e-). enc_terms loads the process section alone, so its ss and ff terms use nominal passives.

doc/noise.md sets these terms beside the estimate from the gm/ID tables. The nfet input term is the larger of the two inputs, because the kit's nfet_01v8_lvt gives 1.3 to
1.6 times full shot noise in weak inversion where the pfet gives about 0.6, at a similar gm. Its 1/f
part is small: referred to the gate and per unit area, the nfet's flicker noise is about a quarter
of the pfet's in these models. The second-stage term falls as the crossover rises; the crossover
is set by the phase margin at ss_m40.

## Checks against hand calculations

The simulated figures here come from the schematic run named at the top and from an .op of the same
netlist at tt 27 C.

- Input thermal ENC. At tt 27 C the two inputs carry 6.4 uA with gm 110 uS (pfet) and 146 uS
  (nfet), and `cc` passes 0.97 of `in` to `gni`, so Gm is 252 uS. With 0.63 and 1.5 times full shot
  noise the drain noise is 2q 6.4 uA 2.13, and the input noise 8.3 nV/rtHz. Ctotal is about 660 fF
  (Cdet, Cf, Ctest, 96 fF of pfet gate and 58 fF through `cc`). ENC^2 = (e^2/8) e_n^2 Ctotal^2 /
  (tau q^2) gives 33 e- of white series noise. ngspice's two input terms together are 30.5 e-,
  their 1/f parts included; the loop's own bandwidth filters part of the white noise.
- Shot noise added by hand. For an ideal integrator into CR-RC, ENC^2 = e^2 I tau / (4q). With the
  bench's tail currents (7.06 and 3.83 pA at tt 27 C) this gives 11.21 e- against 11.23 e- that
  enc.py adds through the bench's own transfer, and 10.19 against 10.20 e- at ss 27 C.
- Charge gain. The tran bench's 1 fC step at `amp` is 243.5 mV at tt 27 C. 1/Cf for the 1.27 um MIM
  (4.03 fF simulated) is 248 mV/fC, so the step is 2 % short, with a loop gain of more than 20 dB at
  the step's frequencies.
- numpy ENC. enc_numpy_e integrates the same spectrum and reads 0.03 % above ngspice's integral at
  every corner (33.34 against 33.33 e- at tt 27 C). Proof 2 weights the unshaped spectrum at `out`
  with the CR-RC of the ENC estimate instead (enc_weighted_e, 33.342 e- at tt 27 C, doc/noise.md).

## What is open

- The 45 e- target is met with 0.7 e- to spare (4ae3395). The extraction penalty (D22) is the largest margin
  left: a placement that keeps `min`, `cc`, `mni`, Cf, Ctest and the reset's return devices together
  would shorten both `in` and `gni`.
- The planted cascode fault fails dc_gain, but no cascode mis-sizing that keeps the amplifier working
  fails INL (D17). The inl entry stays pending.
- Start-up and overload, for the circuit of `m2n`: the supply current ran to 64 to 108 uA for tens of
  ms at power-up and after large negative overloads, because that second stage had no current limit
  (review row V8). The pair stage bounds it (The pair stage, above): idd_overload reads 10.57 uA at
  worst extracted.
- The servo's wind-up after -10 fC (20.6 to 26.0 ms at the cold corners, review V18) is unchanged by
  the pair stage.
