# Track-and-hold

The th samples the shaper output at its peak and holds it on `ch`, a 25 by 25 um MIM (1.27 pF), for
the conversion. It is drafted on its schematic only and is not signed off yet (pending `th:*`).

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

The gate is bootstrapped. While the cell holds, `mpc` charges the boost capacitor `cb` (14 by 14 um
MIM, 400 fF) to vdd with its bottom plate on vss through `mbb`. While it tracks, `mib` puts the bottom
plate on the input and `mtg` joins the top plate to the gate `gb`, so VGS stays near vdd. `mpc` has
its well on the top plate, which reaches the input plus vdd. The gate goes to vss through the cascode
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
0.15, a hold capacitor of 22 um a side (0.981 pF) and a boost capacitor of 7 um a side (102 fF). It
predicts VGS 1.117 to 1.094 V, Ron 1546 to 1619 ohm at tt_27 and a spread of 6.8 % at worst
(fs_m40), a pedestal of 1.19 mV at worst (sf_27), kT/C 65 uV, Ron Ch 2.0 ns at worst (ss_27) and the
gate 1.894 V over the drain at the track edge. This design is not in cells/th.json yet, because the th's benches do
not run at every corner (review W6). On the stress bench it read vstress 1.838 V at ss_m40 and 1.597
V at sf_m40, where it converged.

For the committed cell (one finger of w 1 l 0.15, 25 and 14 um capacitors) the predictions stand
beside ngspice at tt_27 on the schematic (tests/test_size_th.py holds them):

| figure | predicted | ngspice | ratio |
|---|---|---|---|
| VGS at 0.2 V (V) | 1.178 | 1.1766 | 1.001 |
| VGS at 1.0 V (V) | 1.172 | 1.1710 | 1.001 |
| Ron at 0.2 V (ohm) | 1384 | 1411.7 | 0.981 |
| pedestal at 0.2 V (mV) | -0.494 | -0.596 | 0.829 |
| pedestal at 1.0 V (mV) | -0.923 | -1.019 | 0.906 |

VGS is the gate less the input at 2.8 us of a probe deck with the stress bench's clock; Ron and
the pedestal come from `signoff sim signoff/th.toml pedestal ron --schematic --corner tt_27
--samples 0` on 9beb6f4, which stopped with "timestep too small" at 0.9 V (pedestal) and after 30
minutes at 0.4 V (ron); the rows before those are whole (tests/cases/th_tt27). Cp's 2.6 fF was read
from the same probe on a 5 um boost capacitor (VGS 1.048 and 1.029 V at 0.2 and 0.6 V), so the VGS
rows check the estimate at another capacitor, not a fit.

## Figures so far

These come from `signoff sim signoff/th.toml ron pedestal --schematic --corner tt_27,fs_m40 --samples 0`
and `signoff sim signoff/th.toml stress --schematic --corner tt_27,fs_m40,ss_m40,ff_m40` on the
cell as committed, on 2026-12-24:

| figure | tt_27 | fs_m40 | row |
|---|---|---|---|
| pedestal, 0.2 to 0.8 V (mV) | -0.60 to -0.92 | -0.56 to -0.93 | 1.6 |
| pedestal at 1.0 V (mV) | -1.02 | no value | 1.6 |
| Ron, 0.2 to 0.4 V (ohm) | 1411.7 to 1413.9 | 1315.4 to 1316.3 (0.2, 0.3 V) | spread 20 % |
| vstress (V) | 1.867 (`msw`, VGD at the track edge, 1.0 V input) | no value | 1.95 |

An earlier run, `signoff sim signoff/th.toml droop peak --schematic --corner tt_27 --samples 0` on
the draft before `mbb` and `mbh` were lengthened to l 1 (not committed), 2026-12-24, read droop within
0.3 uV over 10 us for every held level and move, and a held value 0.65 to 1.02 mV below a CR-RC peak
of 0.3 to 0.9 V; the 1.0 V peak gave no value.

## What is open

- The pedestal and peak benches stop at some inputs with ngspice's "timestep too small" at the hold
  edge (0.9 and 1.0 V at fs_m40; the stress bench at fs_m40, ss_m40 and ff_m40), and the ron bench, which needs reltol 1e-5 to resolve a 70 mV drop,
  took more than 25 minutes a corner. signoff/th.toml is therefore not run by `make test` yet.
- With 1 ns clock edges in place of 50 ps the stress bench runs at fs_m40, ss_m40, ff_m40 and sf_27
  and reads 1.990, 1.953, 1.865 and 1.774 V (`signoff sim signoff/th.toml` with a copy of the stress
deck whose edges are 1 ns, `--schematic --corner fs_m40,ss_m40,ff_m40,sf_27 --samples 0`, on the cell of
7f614fa, 2026-12-24). The
  worst is always `msw`'s VGD just after the track edge at a 1.0 V input, while `out` still holds
  0.2 V: the gate is at the input plus about 1.19 V and the drain has not followed yet. So vstress
  fails at fs_m40 and ss_m40 for a held level far below the next input, whatever the edge (review
  W5). A lower boost, which costs Ron spread (W2), or a track edge that raises the gate no faster
  than `out` follows are the candidates.
- The committed sizes are hand choices; `also-sized size th` chooses others (Sizing), which wait for
  the benches.
- The benches stop with "timestep too small" at most corners because of the kit's deep n-well
  diode (review W6).
- The crossings, the 30 mismatch samples of pedestal_mc and nine of the ten corners are not run.
