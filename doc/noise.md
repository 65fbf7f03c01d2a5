# ENC by term from the tables

`python3 -m also_sized.noise CASE` estimates the ENC of a charge amplifier device by device, from
the gm/ID tables, behind a CR-RC shaper. The sizer will print it beside its choices. A case is a
TOML file of devices with their operating points and the capacitances around the input. With
`--ngspice` it runs src/also_sized/enc_terms.py on cells/csa.spice at the case's corner and prints
ngspice's terms beside its own.

## Method

Each device's drain-current noise is read from the tables at its bias (the white density `sth`
plus the 1/f density `sfl`/f^ef, per um, times its total width). The drain current fixes VGS
through the table's current per um at the device's L, VDS and VSB, and gm, gmb, gds and cgg follow
at that VGS. The density is then turned into an equivalent noise current on `in` by the device's
transfer, and the ENC is

    ENC^2 = (e/q)^2 * integral of S_i(f) |G(f)|^2 |H(f)|^2 / (2 pi f)^2 df

where 1/(2 pi f) is the ideal integrator, |H|^2 = x^2/(1+x^2)^2 with x = 2 pi f tau is the CR-RC
shaper, and e is the peak of its step response (1/e of the step). The integral runs from 10 Hz to
1 GHz at 50 points a decade, as the noise bench does. Devices that draw pA (the reset pair and its
leakage return, the servo's output pair) are given full shot noise 2qI instead of the tables,
because the kit's models give a pA device about 0.14 of it.

A device's ENC is split into series white, series 1/f and parallel. Devices whose noise reaches
the loop as a voltage (inputs, cascodes, second stage, follower) count as series noise, and those
whose noise lands as a current on `in` or on the nfet input's gate count as parallel noise. The
groups are enc_terms' terms, by device name, so the two tables line up. The folded cascode's fold
sink, fold cascode and load groups went with that stage (design review D13).

| transfer | where the drain noise lands | \|G(f)\| |
|---|---|---|
| input | an input device's own drain | w Ctot / Gm |
| x | the first-stage output, through a share (a cascode's share is gds of its source device over gds + gm + gmb) | share w Ctot / Gm |
| second stage | a node whose signal current is gm(via) v(x) | share w Cx / gm(via) * w Ctot / Gm |
| gate | the gate of an input coupled to `in` by a capacitor | share (Cdir + Cc (1+r)) / (r Cg + Cc (1+r)) |
| in | the input node | share |
| out | the follower's output, outside the loop | share w Cf / (gm + gmb) of the follower |

Here w is 2 pi f, Gm the inputs' summed gm (the coupled input's times Cc/(Cc + Cg)), Ctot every
capacitance on `in` (detector, Cf, Ctest, wiring, the direct inputs' cgg and the coupled branch),
Cdir the same without the coupled branch, Cx the first-stage output node, Cg the coupled gate's
node without Cc, and r the direct inputs' gm over the coupled input's. The loop holds the inputs'
summed current, not `in` itself, so a current onto the coupled gate moves `in` by 1/r of the gate
and also charges every capacitance on `in`. That is why the servo's output counts at 1.16 times a
current on `in`, not at the 0.2 that a gate held only by its own capacitance would give. Every
transfer inside the loop is multiplied by 1/(1 + (f/fc)^2), with fc the loop bench's crossover.

A device of another finger width than its table is read per um and listed under the table, so a
width effect shows as a note rather than a refusal. A point outside the table's grid, a device type
the tables do not cover, a missing table and a garbled case each end with a one-line error.

## The csa at tt 27 C

tests/cases/noise/csa_tt27.toml holds the operating points of the schematic from an .op of the op
bench's circuit (the file names its runs), with the sizer's 19 and 27 input fingers (doc/sizing.md). `python3 -m also_sized.noise
tests/cases/noise/csa_tt27.toml --ngspice` on 2026-12-24 prints, in e- rms, on the sized cell of
13788a8:

| group | series white | series 1/f | parallel | total | ngspice total | ngspice thermal | ngspice 1/f |
|---|---|---|---|---|---|---|---|
| pfet input | 14.1 | 6.6 | 0.0 | 15.6 | 15.7 | 13.9 | 7.3 |
| nfet input | 24.5 | 3.6 | 0.0 | 24.8 | 26.0 | 25.6 | 4.1 |
| bias and filters | 2.5 | 0.1 | 0.0 | 2.5 | 3.5 | 3.5 | 0.1 |
| cascodes | 1.6 | 0.6 | 0.0 | 1.7 | 2.2 | 2.0 | 0.7 |
| servo | 0.0 | 0.0 | 7.7 | 7.7 | 3.3 | 3.0 | 0.0 |
| reset | 0.0 | 0.0 | 9.0 | 9.0 | 3.8 | 3.8 | 0.1 |
| follower | 1.7 | 0.7 | 0.0 | 1.8 | 2.2 | 2.1 | 0.9 |
| second stage | 11.5 | 3.9 | 0.0 | 12.2 | 11.6 | 10.7 | 4.4 |
| all | | | | 34.1 | 33.2 | | |

Input Gm is 248.1 uS and the input capacitance 693 fF. The two inputs' series white terms together
are 28.3 e- against 29.1 e- for ngspice's channel thermal parts of the same devices (3.0 % low, the
test allows 15 %). The issue that asked for this check quoted 27.0 e- for that figure; enc_terms
reads 29.1 e- on the present cell (29.3 e- with the hand design's 20 and 28 fingers), and the test
compares with what enc_terms reads in the same run.

The differences, group by group:

- Inputs. The pfet's 1/f part is 6.5 against 7.3 e-, because the 1/f exponent comes from two
  frequencies (1 Hz and 1 kHz) and mni's L of 0.26 um is read between the tables' 0.25 and 0.5 um.
- Reset and servo. These are full shot noise here and the models' own noise in ngspice. The noise
  bench adds the same full shot noise through its own transfer (enc_full_shot_e, 35.05 e- at
  tt 27 C), which agrees with the 34.1 e- above to 3 %. The case lists `msb` and `msc`, the two
  devices whose drains are on `gni`, as enc.py counts the servo's tail current once.
- Bias and filters. Only `mbx`, the servo's reference sink, and its cascode are listed. A current
  into `xr` reaches `amp` at 0.526 of the same current into `x`, flat from 10 kHz to 1 MHz, so the
  case gives both that share. We count 2.5 e- and ngspice gave mbx 2.6 e- on the hand design. The
  rest of ngspice's group comes from filtered bias devices that the case leaves out.
- Second stage and follower. `m2d` and `m2p` are 1 um fingers read per um from the 4 um pfet
  table, and `m2s` and `mfsink` 2 um fingers from the 1 um nfet table, which puts 0.8 e- more white
  noise on the second stage than ngspice gives.
- Cascodes. The share of a cascode is its source device's gds over gds + gm + gmb; ngspice's
  thermal part is 2.0 e- against 1.6 e-, so the share is about 20 % low.

Four transfers were checked against the simulator by an ac current into the node against the same
current into `in`, at `amp`, at 100 kHz on the same circuit (test_transfers_match_an_ac_injection
holds them within 10 %). The mbx share was read from the same kind of run at `xr`, so its row
checks only the cascode's part.

| device | node | noise.py | ngspice |
|---|---|---|---|
| mbx | xbc, its drain | 9.23e-4 | 8.87e-4 |
| m2n | m2d | 2.36e-4 | 2.45e-4 |
| m2p | amp | 1.77e-4 | 1.84e-4 |
| msb | gni | 1.163 | 1.183 |

The m2p share is the mirror's small-signal gain, gm of m2p over gm and gds of m2d plus gds of m2n
(0.751 in the .op). The plain gm ratio (0.667) put it 13 % low.

The case and its checks are of the circuit with `m2n` into the mirror, stored in
tests/cases/noise/csa_tt27.spice. The pair stage that replaced it (doc/csa-hand-sizing.md, The pair
stage) is described to the estimate by the sizer: `m2a` and `m2b` refer their drain noise to `x`
through their own gm, `m2d` through m2a's at the mirror's gain times gm of m2a over the stage's
transconductance, `m2p` through m2b's at gm of m2b over it, and the tail at what the mirror leaves
uncancelled, (mirror gain times gm of m2a less gm of m2b) over their sum. Proof 1 holds that group at
1.122 of ngspice's at tt 27 C (doc/sizing.md).

## Proof 2

The noise bench runs .noise twice in one deck: at `shaped`, behind the in-netlist CR-RC, and at
`out`, before it. benches/csa/enc.py weights the unshaped spectrum with noise.py's own CR-RC weight
at the peaking that the run simulated (the deck writes it), integrates it with numpy and compares
the result with ngspice's integral at `shaped`. It prints `enc_weighted_e` and `proof2_error_pct`,
and signoff/csa.toml bounds the error at 2 % in a row of its own (`proof2`), which the sign-off
judges at every corner on the extracted netlist, and again at 2 us peaking at tt_27
(`proof2_long`, 0.028 % on the schematic). At tt 27 C
on the schematic the two read 33.342 and 33.332 e- (0.029 %; `signoff sim signoff/csa.toml noise
--corner tt_27 --samples 0 --schematic` on 25d9f68 with the bench change, on 2026-12-24).
tests/cases/noise/proof2 keeps that run's unshaped spectrum, integral and gain, and
tests/test_noise.py holds the two within 2 % on them.

The planted fault tests/faults/noise_tau.patch doubles tau in the weight. Proof 2 then reads 24.98
against 33.33 e-, and the closed-form tests fail with it (the `noise_tau` fault in
signoff/csa.toml). The same patch fails the bench's `proof2` row (the `noise_tau_bench` fault).

## Closed forms

tests/test_noise.py checks the integral against cases worked by hand, each with a case just past
50 e-:

| noise | closed form | hand case | just past 50 e- |
|---|---|---|---|
| series white, e_n on Ctot | ENC^2 = e^2 e_n^2 Ctot^2 / (8 tau q^2) | 8 nV/rtHz on 700 fF: 33.60 e- | 12 nV/rtHz: 50.39 e- |
| series 1/f, e_n^2 = K/f | ENC^2 = e^2 Ctot^2 K / (2 q^2) | K = 1e-12 V^2 on 700 fF: 8.40 e- | K = 36e-12 V^2: 50.39 e- |
| parallel, 2qI | ENC^2 = e^2 I tau / (4 q) | 7.06 pA: 9.02 e- | 220 pA: 50.36 e- |
