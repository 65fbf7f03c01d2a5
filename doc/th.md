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
- `also-sized size th` and specs/peak_th.toml are not written; the sizes are hand choices.
- The crossings, the 30 mismatch samples of pedestal_mc and nine of the ten corners are not run.
