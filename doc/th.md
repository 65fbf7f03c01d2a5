# Track-and-hold

The th samples the shaper output at its peak and holds it on `ch`, a 22 by 22 um MIM (0.98 pF), for
the conversion. It exists on its schematic only and is not signed off yet (pending `th:*`).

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
- kT/C on the hold capacitor, Ron Ch against the peaking time (at most 1 %), and the channel's
  leakage in hold (gate and body at vss, the input and the held value at the two ends of the range)
  times the hold time over Ch. The droop through the input's move after the hold edge is left to the
  droop bench.
- Choice. Every L (0.15 and 0.25 um), 1 to 4 fingers and a hold capacitor of 10 to 30 um a side in
  0.5 um steps; of the designs that keep the pedestal target (1.2 mV) at every corner, kT/C (200 uV),
  the lag and the Ron spread row, the least hold capacitor, then the fewest fingers, then the shortest L.

At 9beb6f4's tables on 2026-12-25 it predicts 300 designs in 5 s and chooses one finger of w 1 l
0.15, a hold capacitor of 22 um a side (0.981 pF) and a boost capacitor of 7 um a side (102 fF),
which cells/th.json now holds. It predicts VGS 1.117 to 1.094 V, Ron 1546 to 1619 ohm at tt_27 and a
spread of 6.8 % at worst (fs_m40), a pedestal of 1.19 mV at worst (sf_27), kT/C 65 uV, Ron Ch 2.0 ns
at worst (ss_27) and the gate 1.894 V over the drain at the track edge.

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
| sized: pedestal at 0.2 V (mV) | -0.588 | -0.725 | 0.811 |
| sized: pedestal at 1.0 V (mV) | -1.125 | -1.260 | 0.893 |
| sized: Ron at 0.2 V (ohm) | 1546 | 1532.5 | 1.009 |

VGS is the gate less the input at 2.8 us of a probe deck with the stress bench's clock; Ron and
the pedestal come from `signoff sim signoff/th.toml pedestal ron --schematic --corner tt_27
--samples 0` on 9beb6f4, which stopped with "timestep too small" at 0.9 V (pedestal) and after 30
minutes at 0.4 V (ron); the rows before those are whole (tests/cases/th_tt27). The sized cell's come
from the runs of Figures below. Cp's 2.6 fF was read
from the same probe on a 5 um boost capacitor (VGS 1.048 and 1.029 V at 0.2 and 0.6 V), so the VGS
rows check the estimate at another capacitor, not a fit.

## Figures so far

Every th bench loads its ideal sources (100 ohm on vdd, 200 ohm from clk to each rail), because the
kit's deep n-well diode otherwise stops most runs with "timestep too small" (review W6). The loads
change no voltage of the cell. `signoff sim signoff/th.toml stress pedestal droop --schematic
--samples 0`, `signoff sim signoff/th.toml pedestal --schematic --corner tt_27` (30 samples) and
`signoff sim signoff/th.toml ron --schematic --samples 0`, on the sized cell and the loaded benches
of the commit that adds these figures, on 2026-12-25, read:

| row | limit | worst | where | least |
|---|---|---|---|---|
| vstress | 1.95 V | 1.895 V | fs_m40, `msw`'s VGD just after the track edge, 1.0 V input | 1.589 V (sf_m40) |
| pedestal | 1.6 mV | 1.370 mV | ff_27, 1.0 V input | 1.126 mV (ss_m40) |
| pedestal_mc | 1.6 mV | 1.275 mV | sample 16 of the 26 that finished | 1.240 mV (sample 15) |
| droop | 0.4 mV | 0.5 uV | sf_27 | under 0.1 uV (fs_m40, ss_m40) |
| ron_spread | 20 % | not measured | | |

Every corner's worst stress is `msw`'s VGD at the track edge, so the gate pull-down's cascode (W1)
stays under it at all ten. Four of the 30 samples of pedestal_mc (4, 18, 24 and 30) had not finished
when these figures were taken, some after more than 20 minutes.

The ron bench (reltol 1e-5) read Ron from 0.2 V up to the input where it stopped with "timestep too
small": to 0.6 V at ff_27 (1329.3 to 1350.9 ohm) and sf_27 (1389.7 to 1406.1), to 0.5 V at
tt_27 (1532.5 to 1548.8), tt_m40 (1278.2 to 1292.3), ss_27 (1771.6 to 1788.7), ff_m40 (1115.6 to
1127.6) and sf_m40 (1152.4 to 1162.7), and to 0.4 V at fs_27 (1724.5 to 1740.6). At fs_m40 (1452.7
to 1466.1) and ss_m40 (1473.0 to 1482.4) it was stopped after 0.4 V. At tt_27 Ron rises by 1.1 %
from 0.2 to 0.5 V, against the sizer's 1.7 %.

The hand draft (25 and 14 um capacitors, VGS 1.18 V) read vstress 1.990 V at fs_m40 with 1 ns edges
(`signoff sim signoff/th.toml stress` with a copy of the deck whose edges are 1 ns, at 7f614fa,
2026-12-24), pedestals of -0.60 to -1.02 mV at tt_27, and Ron 1411.7 to 1413.9 ohm from 0.2 to 0.4 V.

## What is open

- The ron bench stops at inputs of 0.5 to 0.7 V, and a reltol of 1e-4 with a shorter run, which
  read within 0.13 % at 0.2 and 0.3 V, stopped at 0.8 V. So the Ron spread row is not measured.
- Four of the 30 mismatch samples of the pedestal bench did not finish.
- signoff/th.toml is therefore not run by `make test`; its run time on two cores is not known yet.
- The peak bench was not run on the sized cell, and the crossings were not run.
- The droop through the input's move after the hold edge has no prediction in the sizer.
