# gm/ID tables

The sizer reads its transistors from tables of ngspice operating points and noise densities, one
table per device and corner-temperature. `also-sized lut` builds them:

    also-sized lut --devices pfet_01v8_lvt nfet_01v8_lvt nfet_03v3_nvt nfet_01v8 pfet_01v8 --corners tt ss ff sf fs --temps -40 27

Each corner-temperature is one ngspice run. The run loads the kit's combined model library once,
holds every device and L as its own instance, and works in its own folder on one thread. `-j`
sets how many runs share the cores (the default is every core). The tables land in
build/lut/DEVICE/CORNER_TEMP.npz, and build/lut/manifest.json lists each of them with its grid,
point counts, ngspice version, kit path and finger width. A table is written to a side file and
renamed when it is whole, and the manifest after it, so a build that stops leaves the earlier
tables as they were.

## Devices

| device | finger width | legal L from the model bins | least W and L of the Magic generator |
|---|---|---|---|
| pfet_01v8_lvt | 4 um | 0.35 to 20.2 um | 0.42 um, 0.35 um |
| nfet_01v8_lvt | 1 um | 0.15 to 20.2 um | 0.42 um, 0.15 um |
| nfet_03v3_nvt | 1 um | 0.5 to 0.908 um | 0.42 um, 0.5 um |
| nfet_01v8 | 0.42 um | 0.15 to 20.2 um | 0.42 um, 0.15 um |
| pfet_01v8 | 0.42 um | 0.15 to 20.2 um | 0.42 um, 0.15 um |

src/also_sized/kit.py reads the bins from the kit's transistor models and the least sizes from the
`*_defaults` procedures of its Magic Tcl. Every value is per um of one finger with nf = 1, because
that is what the netlists and the extracted layout hold (design review R11). The widths are the
csa's. 1 um is the lower edge of a W bin, and ngspice takes the bin that starts there in the hsa
compatibility mode that signoff and the tables run in. Without that mode it takes the bin that
ends there (review row L2), so a bench run outside signoff must set `ngbehavior=hsa`.

Corner names are the kit's library sections, as in signoff. In sky130A the section sf makes
nfets fast and pfets slow and fs the reverse, against the header line of the library (row L4).

## Grid

specs/lut.toml holds the full grid and specs/lut_ci.toml the set that CI builds.

| axis | op columns | noise columns |
|---|---|---|
| VGS | -0.6 to 1.8 V in 25 mV steps (97) | -0.2 to 1.8 V in 100 mV steps (21) |
| VDS | 0 to 1.8 V in 50 mV steps (37) | 0.1, 0.3, 0.6, 1.2 V |
| VSB | 0, 0.2, 0.4, 0.6, 0.8 V | 0, 0.4, 0.6 V |
| L | 15, 19, 6, 19 and 19 values | the same |

VGS reaches -0.6 V so that the native nfet_03v3_nvt, whose threshold is about -0.14 V at ff -40 C,
has a weak-inversion region in its table. Voltages are magnitudes for pfets, with VSB the reverse
body bias. The noise grid is a sub-grid of the op grid, so a noise lookup finds its gm/ID from the
op columns at the same bias. The noise grid reaches VSB 0.6 V for the follower, whose source sits
0.58 V above vss. The CI set keeps the op grid at VSB 0 to 0.6 V with the csa's L values: 0.35, 0.5,
1, 4 and 20 um for pfet_01v8_lvt, 0.25, 0.5, 4, 8 and 20 um for nfet_01v8_lvt, 0.6 um for the native
device, 1, 2 and 8 um for nfet_01v8 and 0.5, 8 and 10 um for pfet_01v8. It builds noise at tt 27 C
only.

The regular-Vt devices sit at their least width, as `m2n` and the reset pair do. The ENC estimate
(doc/noise.md) reads the second stage's `m2n` from them.

## Columns

| column | meaning |
|---|---|
| id | drain current per um |
| gm, gds, gmb | small-signal conductances per um |
| cgg | gate capacitance per um, overlaps included |
| cgs, cgd | gate-source and gate-drain capacitance per um, overlaps included |
| vth, vdsat | threshold and saturation voltage |
| sth | white drain-noise density per um (A^2/Hz/um) |
| sfl, ef | 1/f drain-noise density per um at 1 Hz, and its exponent |

ngspice's BSIM4 `cgg` leaves out the overlap capacitances, and its `cgs` and `cgd` are the
transcapacitances dQg/dVs and dQg/dVd. The tables add the overlaps back and turn the signs (row
L1). sth holds the device's every white source at the drain: the channel's thermal noise with the
body network's and the gate leakage's. The .noise runs at 1 Hz and 1001 Hz, so sfl and ef come from
the 1/f source at both frequencies and sth from the rest at the upper one. All instances of a run
sit in one circuit, each with its own drain meter, and the meters' currents add in a chain of
1 ohm transresistances, so one .noise per bias gives every instance's density (row R9).

## Lookup

`Table.load(root, device, corner, temp)` opens a table, and `at(quantity, gm_id, l, vds, vsb)`
reads it by gm/ID. At each of the neighbouring grid points in L, VDS and VSB it finds the VGS where
gm/ID falls to the asked value, on the branch that runs from the top VGS up to the curve's peak in
weak inversion, and takes the columns there. Currents, conductances and noise go by their
logarithm between VGS points, the rest linearly. The neighbours are then blended linearly. A point
outside the grid, a gm/ID off the branch at any neighbour, and a NaN next to the point are refused,
never extrapolated. `at_vgs` reads the op columns at a given VGS. The quantities are gm/ID, ID/W,
gm/W, gm/gds, fT, gds/W, cgg/W, cgs/W, cgd/W, gmb/gm, VGS, vth, vdsat and the noise columns per um.
Between grid L values the lookup is linear in L, so the sizer is meant to pick L on the grid.

## Proof 5

tests/test_proof5.py builds tables at tt and sf, 27 C, and compares one point of each device with
the same device alone in its own deck, biased by real voltages: its current from `.op`, gm and gds
from the drain current of an AC run at 1 kHz with the gate and then the drain driven, cgg from the
gate current at 100 kHz, and the drain-noise density at 1 Hz and 1001 Hz from `.noise`. The limits
are 2 % for the op quantities and 3 % for the noise, well inside the factor of 2 or more that a
swapped column or edge would give. On the planted patch tests/faults/lut_swap.patch, which swaps
gm and gds in the table writer, every device fails it (the [[fault]] `lut_swap` in
signoff/csa.toml).

| device, bias | quantity | table | alone |
|---|---|---|---|
| pfet_01v8_lvt, VSG 0.7, VSD 0.6, VSB 0.2, L 1 | gm | 42.82 uS | 42.69 uS |
| | gds | 0.776 uS | 0.774 uS |
| | cgg | 17.65 fF | 17.61 fF |
| | noise at 1 Hz | 1.715e-20 A^2/Hz | 1.715e-20 A^2/Hz |
| nfet_01v8_lvt, VGS 0.55, VDS 0.6, VSB 0.2, L 0.5 | id | 0.4730 uA | 0.4730 uA |
| | gm | 10.14 uS | 10.13 uS |
| | cgg | 2.507 fF | 2.506 fF |
| | noise at 1001 Hz | 6.743e-24 A^2/Hz | 6.743e-24 A^2/Hz |
| nfet_03v3_nvt, VGS 0.2, VDS 0.6, VSB 0, L 0.6 | gm | 81.86 uS | 81.16 uS |
| | gds | 8.701 uS | 8.627 uS |
| nfet_01v8, VGS 0.7, VDS 0.6, VSB 0.2, L 1 | gm | 7.059 uS | 7.046 uS |
| | noise at 1 Hz | 3.277e-20 A^2/Hz | 3.277e-20 A^2/Hz |
| pfet_01v8, VSG 0.7, VSD 0.6, VSB 0, L 8 | id | 0.2127 nA | 0.2127 nA |
| | cgg | 8.996 fF | 8.996 fF |

The table's gm is the model's intrinsic gm, and the AC figure is the terminal's, degenerated by the
source resistance, which is why the native device's gm differs by 0.9 %. The test then draws the
kit generator's pfet_01v8_lvt of w 4, L 1, nf 4 in Magic, extracts it as four devices of w 4, and
finds their current equal to the table's times 16 um (19.41 uA). One instance of w 16 and nf 4
gives the same in the hsa mode, and 16.91 uA in plain ngspice, which bins it by its total width
(row L3). tests/test_lookup.py holds the nfet_01v8_lvt column of the small table set at L 0.5,
VGS 0.6 and VDS 0.6 against a lone .op of that device (gm/ID 16.1, cgg 2.746 fF/um) and its white
density against 4kT gm (a factor of 1.81, near the 1.7 of design review R8).

The figures are from `python3 -m pytest -s tests/test_proof5.py` at commit dade470 on 2026-12-23,
and those of the regular-Vt devices from the same command at 35d6514 on 2026-12-24.

## Benchmark

The full set, five devices at ten corner-temperatures, was built with the command above from
commit 82d894c with the grid of this change, on 2026-12-24, with `-j 6` pinned to six of this
machine's 8 cores (`taskset -c 2-7`, `/usr/bin/time -v`) while a CI run held the other two.

| item | figure |
|---|---|
| tables | 50, no NaN in id, gm or sth |
| op points | 1,363,820 a corner-temperature (269,175, 340,955, 107,670, 323,010 and 323,010 for pfet_01v8_lvt, nfet_01v8_lvt, nfet_03v3_nvt, nfet_01v8 and pfet_01v8), 13,638,200 in all |
| noise points | 19,152 a corner-temperature, 191,520 in all |
| ngspice run | 64 to 72 s a corner-temperature, 84 to 85 MB each (ngspice's own peak program size) |
| wall time | 6.9 minutes (412.2 s), against a budget of 15 minutes |
| peak memory | 1.93 GB resident in the builder |
| tables on disk | 802 MB |

The CI set builds in 43.2 s with `make lut JOBS=4` (25d9f68 with this change, 2026-12-24). The
three-device set of the first tables built in 110.6 s at c62c984 with `-j 8` on 2026-12-23.
