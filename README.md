# also-sized

also-sized sizes a microwatt charge front end on SKY130 with the gm/ID method. Its first block is
`csa`, a pixel charge-sensitive amplifier for a 500 fF detector at 1.2 V and 8.7 uA. Its first stage
is a current-reuse pair: a pfet_01v8_lvt input and an nfet_01v8_lvt input whose gate is coupled to
`in` by a 1.8 pF MIM, both cascoded into one node, with a slow servo that sets the nfet's current
from a resistor ratio. The second stage is an nfet pair with a tail current source into a pfet
mirror, so that its current is bounded however far the first stage runs. A Krummenacher continuous
reset holds `amp` at `vref`, and an nfet_03v3_nvt follower with a current limit drives `out`. Cf is
4 fF. After extraction every row of the specification holds at the ten corners and in the 30
mismatch samples: ENC 41.3 e- rms or less, phase margin 72.9 deg or more, and 10.6 uA at most after
an overload of -10 fC (`signoff run signoff/csa.toml` on the design that `also-sized size csa` chose
at 0259558, 2026-12-24). doc/csa-hand-sizing.md describes the hand sizing and doc/sizing.md the
sizer's, doc/design_review.rst the faults found and fixed, and signoff/pending lists what is still
unmet. The gm/ID tables of its five transistor types are built by `also-sized lut` (doc/lut.md),
`python3 -m also_sized.noise` estimates the ENC device by device from them (doc/noise.md), and
`also-sized size csa` chooses the current split and sizes the signal path from them (doc/sizing.md).
The specification's detector capacitance, full-scale charge and peaking time go from the sizing
record into cells/csa.bench.spice, which every csa bench includes, so a copy of the specification
with other values is sized and simulated at its own values (doc/sizing.md, Another specification).
Its track-and-hold `th`, sized by `also-sized size th` from specs/peak_th.toml, runs on its
schematic in this release (cells/th.json, benches/th/, doc/th.md): every row holds there at the ten
corners and pedestal_mc in its 30 samples (Ron spread 4.26 % at most, pedestal 1.363 mV, droop 16
uV, vstress 1.901 V; `signoff run signoff/th.toml` on the tree of commit 988d9b4, 2026-12-25). It
is not signed off: its layout comes with the next release, so the run ends SIGNOFF OPEN on the
pending row `th:spec:vstress`.

## Interface

| pin | use |
|---|---|
| in | detector and charge input. The figures are for a detector without DC leakage. The Krummenacher reset returns only a few pA (its tail I_K is 7.1 pA at tt_27), and a larger leakage into or out of `in` drives `amp` to a rail |
| test | top plate of the 4 fF calibration capacitor to `in` |
| amp | amplifier output; the benches and the level above join it to `fb` |
| fb | top plate of Cf |
| out | follower output, 37 mV above to 143 mV below `amp` at the ten corners on the extracted netlist. The schematic reads 54 to 77 mV higher, because `mfol` (w 1, l 0.6) sits on the corner of four of the kit's model bins and the two netlists fall in different ones |
| vref | rest level of `amp`, 0.6 V from the periphery |
| ibias | bias reference, 0.22 uA into the pin |
| vdd, vss | 1.2 V supply |

The `out` window is the op bench's `out_v` less `amp_v` (`signoff sim signoff/csa.toml op --samples 0`,
with and without `--schematic`, on the tree of 3a9e623, 2026-12-25), and I_K is the noise bench's
copy of the reset tail on the extracted netlist in the run of doc/csa-datasheet.md.

## Use

    also-sized lut  # gm/ID tables of the five devices at five corners and two temperatures
    make lut        # the smaller table set that CI builds (specs/lut_ci.toml)
    make            # set-up, the Hdl21 venv, sizing, netlists, layouts and sign-off of every block
    make test       # pytest, then a whole `signoff run` on every block
    make gds        # build/gds/CELL.gds from the generated Magic Tcl
    make drc lvs
    make layout-rules   # the project's own check of the input guard rings and the shields (doc/layout-rules.md)
    make pex        # build/extracted/CELL.spice with wire resistance and capacitance
    make hdl21      # .venv-hdl21, the Hdl21 generator's venv, from requirements-hdl21.txt
    make size       # also-sized size csa and size th on the CI tables, rewriting cells/csa.json and cells/th.json
    also-sized verify csa --corners tt ss ff sf fs --mc 30 --seed 11   # predictions beside ngspice, proofs 3 and 4, doc/csa-datasheet.md
    make views      # rewrite the committed cells/CELL.spice, cells/CELL.bench.spice and layout/CELL.tcl from cells/CELL.json (th: the netlist)

    also-sized size csa --spec specs/pixel_csa.toml   # current split, gm/ID and L, fingers, margins, predictions
    also-sized size csa --dry-run --proof            # proof 1: predictions beside ngspice at tt_27
    also-sized size csa --dry-run --corners          # margins at the rest point ngspice solves at ten corners
    also-sized size th --dry-run                     # switch, hold and boost capacitors, Ron, pedestal, kT/C, droop
    python3 -m also_sized.noise tests/cases/noise/csa_tt27.toml --ngspice   # ENC by term, ngspice's beside
    python3 -m also_sized.enc_terms --corner tt --temp 27                   # ngspice's terms alone

    signoff sim signoff/csa.toml startup --samples 0   # power-up settle times at the ten corners
    signoff sim signoff/csa.toml vstep --corner tt_27  # the largest vdd step the cell recovers from
    signoff sim signoff/csa.toml overload              # idd peak and recovery after +-1, +-3, +-10 fC
    signoff sim signoff/csa.toml window --schematic    # how far amp reaches for twice the full scale of each sign
    signoff sim signoff/csa.toml noise loop --corner tt_27 --schematic -D cells=build/my   # another sizing in build/my
    signoff sim signoff/csa_cross.toml op loop tran --samples 0   # passives against transistors
    signoff sim signoff/th.toml peak --schematic --samples 0        # the th's held value against a CR-RC peak
    signoff sim signoff/th_cross.toml ron pedestal stress --schematic --samples 0   # the th's crossings

Each target does its own set-up on a fresh machine (`pip install -e .` of this package with numpy,
spicelib, jinja2, pytest and matplotlib, and the generator's venv by `make hdl21`). The command-line tool is
`also-sized`. Its `lut` command writes build/lut/DEVICE/CORNER_TEMP.npz and build/lut/manifest.json, and src/also_sized/lookup.py
reads them by gm/ID, L, VDS and VSB. src/also_sized/noise.py reads a case of devices and operating
points, takes gm, cgg and the drain-noise densities from the tables, and prints the ENC of every
group split into series white, series 1/f and parallel noise behind a 1 us CR-RC.

`also-sized size csa` reads specs/pixel_csa.toml and the limits in signoff/csa.limits.toml,
chooses the current split (the second stage's tail and the servo resistor that spends the idd
budget) and the gm/ID and L of the two inputs for the least predicted ENC, takes the fingers of
the six signal devices from them, refuses a design that loses a saturation margin at any of the ten
corners, and writes cells/csa.json. `--corners` checks the margins again at the rest point that
ngspice solves at each corner. An excerpt of its output (`also-sized size csa --dry-run` at 217e349,
2026-12-24):

    | device | L (um) | fingers | gm/ID (1/V) | gm (uS) | VGS (V) | least margin (mV) |
    |---|---|---|---|---|---|---|
    | min | 0.35 | 13 | 16.6 | 100 | 0.271 | 121 at fs_27 |
    | mni | 0.26 | 7 | 21.5 | 126 | 0.575 | 156 at ss_27 |
    ...
    | crossover (MHz) | 1.75 | at most 1.75, the split's bound |
    | pm (deg) | 85.4 | at least 60 |
    | idd (uA) | 8.60 | at most 10 |
    | ENC, reset and servo at full shot (e-) | 32.6 | target 45, at most 50 |

## Verify

`also-sized verify csa` is the run before a tape-out review. It runs the csa's benches through
`signoff sim` at the named processes at -40 and 27 C, on the extracted netlist unless `--schematic`
is given, the opdev bench on the schematic for each device's gm, the mismatch benches at tt_27 with
`--mc N --seed S`, proof 4 through `signoff sim` and proof 3 on the schematic, and with `--rc` the op,
ac, loop and noise benches again on the netlist with wire resistance at tt_27 and each row's worst
corner. It prints, corner by corner, the sizer's prediction for the committed sizing (the tables read
at that corner) beside ngspice's figure and their ratio, the mean, sigma and extremes of the samples,
and signoff's own row lines; it judges no row. It writes doc/csa-datasheet.md and its plots in
doc/csa-datasheet/ (matplotlib, a dependency of the package). A progress line follows each corner
and each sample as it finishes all its benches, and a datasheet is only replaced once a run has
finished.

    also-sized verify csa --corners tt ss ff sf fs --mc 30 --seed 11 --rc -j 8
    also-sized verify csa --corners tt --schematic            # a quick look at one process
    also-sized verify csa --mc 30 --seed 11 --rc --reuse      # redraw the datasheet from the runs in build/verify

An excerpt of its output, the tt_27 table and the mismatch lines (`also-sized verify csa --corners tt
ss ff sf fs --mc 30 --seed 11 --rc -j 6` at b4baba4, 26.9 min on six cores, 2026-12-25; the whole
datasheet is doc/csa-datasheet.md). The loop figures run high beside the extracted netlist, because
the sizer predicts the schematic (review Y8), and proof 4 fails there (review Y7):

    tt_27
    | figure | predicted | ngspice | ratio |
    |---|---|---|---|
    | gm min (uS) | 99.22 | 100.1 | 0.991 |
    | gm mni (uS) | 130.8 | 132.3 | 0.989 |
    ...
    | phase margin (deg) | 83.85 | 79.63 | 1.053 |
    | idd (uA) | 8.598 | 8.688 | 0.990 |
    | ENC nfet input (e-) | 22.16 | 25.57 | 0.867 |
    | ENC total, full shot (e-) | 32.3 | 41.08 | 0.786 |
    | charge gain at amp (mV/fC) | 244.8 | 204.3 | 1.198 |

    mismatch, 30 samples at tt_27
    ENC (e-): mean 39.77, sigma 0.607, least 38.41, largest 40.84
    idd (uA): mean 8.638, sigma 0.318, least 8.155, largest 9.299
    pm (deg): mean 79.62, sigma 0.688, least 78.13, largest 80.62

    proof 4 fails: the step gain is 8.03 % below (Ctest/Cf) T/(1+T), beyond 2 %
    proof 3 PASS: tran rms 341.8 uV over 500 us is 0.9789 of the noise integral 349.2 uV, against 1 +- 0.0786 (3 sigma, N_eff 729)


## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, through `signoff`, and the gm/ID tables |
| Magic 8.3 with the sky130A tech files | layout from Tcl, GDS, extraction |
| netgen, KLayout | LVS and DRC, through `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification on the extracted netlist |
| Python 3.11 | netlist and layout generators, bench post scripts, tests |
| Hdl21 7.0.0, sky130-hdl21 7.0.0 | the netlist generator, in .venv-hdl21 (`make hdl21`) |
| Jinja2 | the netlist generator's fallback and the table decks |

The netlist cells/CELL.spice comes from the Hdl21 generator, which builds the cell from its sizing
record with sky130-hdl21 devices in a venv of its own, .venv-hdl21. `make hdl21` makes the venv from
requirements-hdl21.txt (hdl21 7.0.0 and sky130-hdl21 7.0.0, with the versions of their dependencies
pinned). When the venv cannot be made, or the generator fails, a Jinja2 template writes the same
netlist; the netlist's first line and the printed report (`make views`, `also-sized size`) say
which path wrote it. The two netlists are equal after the normalisation of doc/netlist.md, but not
line for line, so on such a machine `signoff run` fails its `rebuilt` check until the venv is made.

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason.

`make pex` extracts wire resistance and capacitance (signoff/CELL_rc.toml), and
`signoff sim signoff/csa_rc.toml BENCH --corner C` runs a bench on that netlist. The sign-off and
CI extract capacitance only, because with resistance the csa netlist holds about 14,000 wire
resistors and the tran bench took about a minute for each of its 21 charge steps, some 21 minutes
a corner (`signoff sim signoff/csa_rc.toml tran` at fc0b8d6's circuit, 2026-12-23). Over ten corners and 30 mismatch samples that would put `signoff run` hours past CI's 60
minutes on two cores. At tt_27 and at the worst corner of each row the figures move by 0.4 % or
less with resistance (doc/csa-hand-sizing.md, extraction with R and C).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | CELL.json, the sizing record, and CELL.spice, generated from it |
| layout/ | CELL.tcl, Magic Tcl generated from the sizing record |
| benches/CELL/ | ngspice testbenches and their post scripts |
| signoff/ | CELL.toml, the locked CELL.limits.toml and the pending list |
| src/also_sized/ | the table builder and lookup, the ENC estimate, the sizer, the netlist (Hdl21 and its fallback) and layout generators |
| specs/ | table grids and the csa's specification |
| templates/ | Jinja2 decks and the netlist's fallback template |
| doc/ | hand sizing notes, the gm/ID tables, the ENC estimate, the sizer, the netlist generators and the design review table |
| tests/ | pytest, cases/, fixtures/ and the planted faults in faults/ |

GDS, waveforms and extraction output are built under build/ and never committed.
