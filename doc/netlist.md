# The netlist: Hdl21 generator and Jinja2 fallback

`make views` writes build/views/CELL.spice from the sizing record cells/CELL.json and copies it
over the committed cells/CELL.spice. `also-sized size` writes the record alone, so each view is
written once, by make, and by the Hdl21 path where the venv exists. `signoff run`
checks that the committed netlist equals a fresh build (its `rebuilt` check), runs LVS of the
layout against it, and runs every bench on the extracted layout; the schematic benches (proof 1,
`--corners`) run on the netlist itself.

## Two paths

- The Hdl21 generator (src/also_sized/hdl21_gen.py) builds the cell as an Hdl21 module of
  sky130-hdl21 devices (`PMOS_1p8V_LOW`, `NMOS_1p8V_LOW`, `PMOS_1p8V_STD`, `NMOS_1p8V_STD`,
  `NMOS_3p3V_NAT`, `MIM_M3`, `PP_PREC_0p35`) and writes it with Hdl21's SPICE netlister. It runs in
  a venv of its own, .venv-hdl21, which `make hdl21` makes from requirements-hdl21.txt (hdl21 7.0.0,
  sky130-hdl21 7.0.0 and the versions of their dependencies it was tested with), and
  also_sized.generate calls it as a subprocess.
- The Jinja2 fallback (templates/cell.spice.j2, rendered by src/also_sized/netlist.py) writes the
  same netlist, one line an instance, with the record's `about` notes as comments. It is used when
  the venv is missing (`make hdl21` could not make it) or the generator fails.

The netlist's first line says which path wrote it, and the report does too: `also_sized.generate`
prints `netlist OUT written by the Hdl21 generator` or `... written by the Jinja2 fallback
(REASON)`. The committed
netlist is the Hdl21 generator's. On a machine where the venv cannot be made, the fallback's netlist
differs from the committed one in its first line and its layout of lines, so `signoff run` fails its
`rebuilt` check until the venv is made; the two are equal after the normalisation below.

## What both paths write

- One instance a finger with nf = 1, named NAME_INDEX, never a multiplier: the models bin by the
  total width of an instance, and the layout extracts fingers (review row R11). sky130-hdl21 writes
  `mult=1 m=1` on every transistor and resistor and `mf=1` on every MIM capacitor, the kit's
  defaults; the fallback writes them too.
- The diffusion of each finger as the kit's layouts draw it, 0.29 um from the gate to the end of
  the diffusion on each side: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), nrd = nrs = 0.29 / w, with
  `sa`, `sb` and `sd` at 0. sky130-hdl21's defaults are these expressions in terms of w and nf, which
  ngspice cannot evaluate on an instance line, so both paths write the numbers (rounded to 1e-6).
  The netlist that netlist.py wrote before them left ad, as, pd and ps at the kit's 0. On the
  record of 217e349 the schematic's idd, the gm of each signal device and its VDS at tt 27 C moved
  by 0.2 % at most with them (idd 8.664 to 8.668 uA; `signoff sim signoff/csa.toml op opdev
  --corner tt_27 --samples 0 --schematic` on both netlists, 2026-12-24).

## Bench conditions

The record also keeps the bench conditions it was sized for (`bench`: the detector capacitance, the
full-scale charge and the peaking time, from the specification). `python3 -m also_sized.generate
cells/csa.json --bench` writes them as one `.param` line (`cdet`, `qfull`, `peaking`), and
`make views` commits the result as cells/csa.bench.spice beside the netlist. signoff/csa.toml
includes that file in every bench, and `signoff run` checks it against a fresh build like the
netlist.

## Normalisation

`also_sized.generate.normalise` turns either netlist into the form in which the two are compared:
comments and blank lines dropped, continuation lines joined, everything in lower case, quotes taken
off values, each number written as %.6g, the leading X of an instance name dropped (Hdl21 writes
`xmin_0` where the template writes `Xmin_0`), the parameters of an instance sorted by name, and the
instances sorted by name. A line it does not know, a second subcircuit, a repeated instance name or
a continuation line with nothing before it fails. tests/test_generate.py holds the two paths equal
on cells/csa.json and on tests/cases/gen_small.json (a narrow pfet of three fingers, a regular-Vt
nfet, a native nfet of two fingers, a MIM capacitor and a high_po resistor), and checks that a
changed value, a swapped node and a renamed instance survive the normalisation.

## Errors

A record with an unknown device type (nokit), a zero or negative size, a zero finger count, a
missing or garbled file ends with a one-line error and exit 1 on both paths, and no netlist is
written. The generator's own failures (a missing package, an error inside Hdl21) end in one line
too, and `also_sized.generate` falls back; with `--path hdl21` it fails instead.
