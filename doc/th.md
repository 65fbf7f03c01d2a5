# Track-and-hold

The th samples the shaper output at its peak and holds it on `ch`, a 22 by 22 um MIM (0.98 pF), for
the conversion. In this release it runs on its schematic; its layout comes with the next, so
`signoff run signoff/th.toml` ends SIGNOFF OPEN on the pending row `th:spec:vstress`.

| pin | use |
|---|---|
| in | input, 0.2 to 1.0 V |
| clk | 1.2 V logic, high to track |
| out | the held node |
| vdd, vss | 1.2 V supply |

## Circuit

The switch `msw` is one nfet_01v8_lvt finger, w 1 l 0.15, in a p-well pocket over deep n-well. While
the cell tracks, `mbt` ties the pocket (`bw`) to the input, so the body effect does not spread Ron;
while it holds, `mbh` ties it to vss. The kit's p-well to deep n-well diode `dpw` carries the pocket's
junction, 20 um2 and 18 um of edge for a 5 by 4 um pocket.

The gate is bootstrapped. While the cell holds, `mpc` charges the boost capacitor `cb` (7 by 7 um
MIM, 102 fF) to vdd with its bottom plate on vss through `mbb`. While it tracks, `mib` puts the bottom
plate on the input and `mtg` joins the top plate to the gate `gb`, so VGS stays near vdd. `mpc` has
its well on the top plate, which reaches the input plus vdd. The boost capacitor is small enough that
VGS stays near 1.1 V, so that at the track edge the gate, at the highest input plus VGS, stays under
1.95 V above a held value at the lowest input (review W5). The gate goes to vss through the cascode
`mgc` (gate at vdd), five times the pull-down `mgd`, because an equal cascode takes more than 1.95 V
at a fast hold edge (review W1). `mbb` and `mbh` are w 0.42 l 1, so that the moment at the hold edge
when they and the still-open `mib` and `mbt` pull the input towards vss stays short and weak.

## Sizing

`also-sized size th --spec specs/peak_th.toml` chooses the switch's L and fingers, the hold
capacitor and the boost capacitor from the gm/ID tables and writes cells/th.json; `make views`
builds the netlist from it. The csa's sizer and the th's share the specification reader
(src/also_sized/size/spec.py), one module a block.

- Boosted VGS. VGS = (Cb vdd - Cp Vin)/(Cb + Cg + Cp). Cg is the gates on the boosted net from the
  tables at the boosted VGS (4.0 fF). Cp is the cascode's overlap from the tables (0.5 fF) plus 2.6 fF
  of junctions and gate edges that the tables do not hold, read from the boosted VGS of an ngspice
  run (below).
- Boost capacitor. The largest square MIM whose gate at the highest input, over a drain still at
  the lowest, stays 50 mV under the vstress limit (review W5), and at least 20 Cp + Cg (review W2).
- Ron is the chord at the tables' first VDS step (50 mV), body on the source as the body tie holds
  it. The tables' gds at VDS 0 gives a resistance 12 % under ngspice's chord at 1 mV, and their fingers carry no
  diffusion resistance, which adds 159 ohm to a finger (an op run of one finger with and without the
  generator's nrd and nrs at tt 27 C).
- Pedestal. Half the channel charge (the tables' cgg integrated from -0.6 V to the boosted VGS, less
  the overlap), half the overlap charge while the channel is on, the drain overlap times the gate's
  fall from the input plus vth to vss, and the drain-to-body charge as the body falls from the input
  to vss. The last comes from the specification's drain_body table, one finger's drain capacitance
  less the tables' cgd, from an ac run of the kit's model with the generator's diffusion (0.655 fF at
  0 V to 0.387 fF at 1 V). It gives the pedestal its slope with the input.
- kT/C on the hold capacitor, Ron Ch against the peaking time (at most 1 %), and the droop: the
  channel's leakage in hold (gate and body at vss, the input and the held value at the two ends of the
  range) times the hold time over Ch, plus the input's move over the whole range after the hold edge
  through the off switch's drain-to-source capacitance. That capacitance comes from the
  specification's source_drain table, one finger held off with drain and source at the same level,
  from an ac run of the kit's model (12.95 aF at 0.2 V down to 0.03 aF at 1.0 V). The sizer takes its
  largest value times the move, 10.6 uV for the sized cell, which is an upper estimate: with the drain
  held at 0.2 V the capacitance falls under 0.2 aF once the source is 50 mV above it, and a transient
  of one off finger on the sized Ch with the input moved from 0.2 to 1.0 V in 1 us (reltol 1e-6, no
  pocket diode) moved the held node by 0.2 uV, mostly junction leakage (tests/cases/th_move.sp,
  review W7). The junctions' leakage is left to the droop bench.
- Choice. Every L (0.15 and 0.25 um), 1 to 4 fingers and a hold capacitor of 10 to 30 um a side in
  0.5 um steps; of the designs that keep the pedestal target (1.2 mV) at every corner, kT/C (200 uV),
  the lag, the Ron spread row and the droop row, the least hold capacitor, then the fewest fingers, then the shortest L.

At 9beb6f4's tables on 2026-12-25 it predicts 300 designs in 5 s and chooses one finger of w 1 l
0.15, a hold capacitor of 22 um a side (0.981 pF) and a boost capacitor of 7 um a side (102 fF),
which cells/th.json now holds. It predicts VGS 1.117 to 1.094 V, Ron 1546 to 1619 ohm at tt_27 and a
spread of 6.8 % at worst (fs_m40), a pedestal of 1.19 mV at worst (sf_27), kT/C 65 uV, Ron Ch 2.0 ns
at worst (ss_27), the gate 1.894 V over the drain at the track edge, and a droop of 10.6 uV (the
move's upper estimate; the channel adds 0.15 uV at most, at ff_27).

For the hand draft that it replaced (one finger of w 1 l 0.15, 25 and 14 um capacitors) the
predictions stand beside ngspice at tt_27 on the schematic, and for the sized cell the pedestal and
Ron (tests/test_size_th.py holds them):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| VGS at 0.2 V (V) | 1.178 | 1.1766 | 1.001 |
| VGS at 1.0 V (V) | 1.172 | 1.1710 | 1.001 |
| Ron at 0.2 V (ohm) | 1384 | 1411.7 | 0.981 |
| pedestal at 0.2 V (mV) | -0.494 | -0.596 | 0.829 |
| pedestal at 1.0 V (mV) | -0.923 | -1.019 | 0.906 |
| sized: pedestal at 0.2 V (mV) | -0.588 | -0.722 | 0.814 |
| sized: pedestal at 1.0 V (mV) | -1.125 | -1.267 | 0.888 |
| sized: Ron at 0.2 V (ohm) | 1546 | 1533.0 | 1.009 |
| sized: Ron at 1.0 V (ohm) | 1619 | 1578.0 | 1.026 |
| sized: Ron spread (%) | 4.72 | 2.94 | 1.61 |
| sized: droop (uV) | 10.6 (upper estimate) | 9.1 (bench), 0.2 (one finger, tight tolerances) | |

VGS is the gate less the input at 2.8 us of a probe deck with the stress bench's clock. The draft's
Ron and pedestal come from `signoff sim signoff/th.toml pedestal ron --schematic --corner tt_27
--samples 0` on 9beb6f4, with the benches of that commit (ground at vss), which stopped with
"timestep too small" at 0.9 V (pedestal) and after 30 minutes at 0.4 V (ron); the rows before those
are whole (tests/cases/th_tt27). The sized cell's pedestal rows are from the loaded benches of
6fa4cf2 (tests/cases/th_tt27/sized_pedestal_table.txt; the benches of today read -0.722 and -1.267
mV), its Ron rows from the run of Figures below (tests/cases/th_tt27/sized_ron_table.txt). Cp's 2.6 fF
was read from the same probe on a 5 um boost capacitor (VGS 1.048 and 1.029 V at 0.2 and 0.6 V), so
the VGS rows check the estimate at another capacitor, not a fit. The sizer's Ron rises faster with
the input than the bench's, so its spread is the larger, by a factor of 1.6 at tt_27; within 20 %
for each Ron, as the issue asks, and within a factor of 2 for the spread.

## Bench numerics: the ground at the input

The kit's p-well to deep n-well diode gives its series resistance as 900e-12 ohm per um2, so the
20 um2 pocket has 45 pico-ohm in series with its junction. ngspice stamps it as 2.2e10 S between the
pocket `bw` and an inner node. A solution holds each node's voltage to about a part in 1e16, so with
the pocket at 1 V the current in that conductance is known only to some microamperes, and near 0 V to
far less. The pocket follows the input while the cell tracks. With the ground at vss the ron bench
stopped with "timestep too small" at inputs of 0.5 V and above, whatever the options (review W6).

Every th bench therefore puts its ground on the input: `vref in 0 0`, and a source from `in` down
to `vss` sets the level. No voltage of the cell changes; the pocket sits at 0 V while the cell
tracks, and at minus the input while it holds. The ron, pedestal, droop and peak benches read the
held value as v(out) less v(vss) or v(in). On the ron bench at tt_27:

| ground, reltol | Ron at 0.2 V (ohm) | Ron at 1.0 V (ohm) | time for 9 inputs |
|---|---|---|---|
| vss, 1e-5 (committed at 6fa4cf2) | 1532.5 | stopped at 0.5 V | over 30 min |
| vss, 1e-4 | 1532.2 | stopped at 0.8 V | |
| input, 1e-5 | 1533.19 | 1578.03 | 56 s |
| input, 1e-4 (committed) | 1532.95 | 1577.69 | 1.2 s |
| vss, 1e-5, pocket diode removed (a diagnostic) | 1530.74 | 1575.52 | 1.2 s |

The pedestal bench at tt_27 reads within 3 uV of reltol 1e-5 at reltol 1e-4 (-1.26691 and -1.26936
mV at 1.0 V; 1.9 s and 85 s for nine inputs). The droop bench's figure is set by the tolerance: at
ff_27 the move from 0.2 to 1.0 V reads -15.9 uV at reltol 1e-4 and -7.6 uV at 1e-5, against a
droop limit of 400 uV. The stress bench reads 1.9008 V at fs_m40 at its default tolerance, 1.9023 V
at reltol 1e-4 and 1.9008 V with a tenth of the step (runs of copies of its deck, 2026-12-25). These
are runs of copies of the bench decks in a scratch folder, on the tree of commit 988d9b4.

## Figures

`signoff run signoff/th.toml -j 6` on the tree of commit 988d9b4, 2026-12-25, on the schematic of
the sized cell (26 s on six cores), ended SIGNOFF OPEN: every row holds at the ten corners, and only
vstress is open, on the pending row `th:spec:vstress` for the missing layout (droop, pedestal,
pedestal_mc and ron_spread are stretch rows, which signoff prints as notes).

| row | limit | worst | where | least |
|---|---|---|---|---|
| vstress | 1.95 V | 1.901 V | fs_m40, `msw`'s VGD just after the track edge, 1.0 V input | 1.601 V (sf_m40) |
| pedestal | 1.6 mV | 1.363 mV | ff_27, 1.0 V input | 1.136 mV (ss_m40) |
| pedestal_mc | 1.6 mV | 1.281 mV | sample 16 of 30, tt_27 | 1.248 mV |
| droop | 0.4 mV | 16 uV | ff_27 (set by the solver's tolerance, above) | 3.8 uV (sf_27) |
| ron_spread | 20 % | 4.26 % | fs_27 | 2.37 % (sf_m40) |

| corner | Ron at 0.2 V (ohm) | Ron at 1.0 V (ohm) | ron_spread (%) | pedestal (mV) | droop (mV) | vstress (V) |
|---|---|---|---|---|---|---|
| tt_27 | 1533.0 | 1578.0 | 2.94 | 1.267 | 0.0091 | 1.768 |
| tt_m40 | 1277.7 | 1316.2 | 3.02 | 1.227 | 0.0128 | 1.806 |
| ss_27 | 1772.2 | 1820.9 | 2.75 | 1.168 | 0.0129 | 1.825 |
| ss_m40 | 1472.7 | 1516.6 | 2.98 | 1.136 | 0.0104 | 1.846 |
| ff_27 | 1329.3 | 1378.2 | 3.67 | 1.363 | 0.0159 | 1.692 |
| ff_m40 | 1115.1 | 1148.4 | 2.98 | 1.330 | 0.0100 | 1.749 |
| sf_27 | 1389.6 | 1422.8 | 2.39 | 1.198 | 0.0038 | 1.665 |
| sf_m40 | 1152.5 | 1179.8 | 2.37 | 1.158 | 0.0068 | 1.601 |
| fs_27 | 1724.6 | 1798.0 | 4.26 | 1.322 | 0.0156 | 1.835 |
| fs_m40 | 1452.3 | 1508.0 | 3.83 | 1.284 | 0.0107 | 1.901 |

At every corner the worst stress is `msw`'s VGD within 1.4 ns of the track edge, with the 1.0 V
input, so the gate pull-down's cascode (review W1) stays under it.

Peak sampling, a datasheet figure: `signoff sim signoff/th.toml droop peak --schematic --samples 0`
on the same tree. A CR-RC pulse of 1 us peaking from a 0.2 V baseline to 0.3 to 1.0 V, held at its
peak, reads held minus true peak of -0.797 mV (0.3 V) to -1.268 mV (1.0 V) at tt_27, and 1.136
(ss_m40) to 1.379 mV (ff_27) at worst over the ten corners: the pedestal, with the tracking lag
(Ron Ch, 1.5 ns against a 1 us peak) adding nothing visible.

Crossings, passives against transistors: `signoff sim signoff/th_cross.toml ron pedestal stress
--schematic --samples 0` on the same tree (tt_27 and ss with resistors and capacitors low, ff with
them high, at -40 and 27 C):

| corner | ron_spread (%) | pedestal (mV) | vstress (V) |
|---|---|---|---|
| tt_27 | 2.94 | 1.267 | 1.768 |
| ss_m40_rclow | 4.13 | 1.427 | 1.767 |
| ss_27_rclow | 3.77 | 1.457 | 1.767 |
| ff_m40_rchigh | 2.13 | 1.060 | 1.812 |
| ff_27_rchigh | 2.70 | 1.087 | 1.742 |

Every row holds. The pedestal's margin is least at ss_27 with capacitors low (1.457 mV against 1.6),
because Ch is smaller there: the sizer's corners do not cross passives with transistors (review W8).

## What is open

- The layout, with the next release: `th:spec:vstress` stands until then.
- The sizer's droop through the input's move is an upper estimate, 50 times the simulated figure
  (review W7).

