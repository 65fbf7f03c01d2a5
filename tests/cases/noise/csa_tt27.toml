# csa at tt 27 C on the schematic, with the sizer's record (min 19 and mni 27 fingers). Currents
# and voltages come from an .op of cells/csa.spice in the op bench's circuit (ngspice 45, `show m`)
# on 2026-12-24, on 8d2ef8c with that record. Voltages are magnitudes. The crossover comes from
# `signoff sim signoff/csa.toml loop --corner tt_27 --samples 0 --schematic` on the same netlist.
# The hand design's 20 and 28 fingers gave the same voltages within 3 mV at 25d9f68. cf, ctest and cc are the kit's MIM at 1 MHz. The gate
# node of mni and the first-stage output are read from an ac run at 100 kHz of the same circuit:
# v(gni)/v(in) = 0.950 puts 95.7 fF on gni, of which mni's cgg with overlaps (42.1 fF in the
# tables) is taken out, and v(x) against the input current gives 1.87 pF on x.
# Filtered bias devices, resistors and the tail mirrors are left out, because their noise reaches
# no signal node above the filters' corners.
corner = "tt"
temp = 27
peaking_s = 1e-6

[capacitance]
detector = 500e-15
feedback = 4.03e-15
test = 4.03e-15
wiring = 0.0
first_stage_output = 1.87e-12

[loop]
crossover_hz = 2.007e6

# INPUTS
[[device]]
name = "min"
type = "pfet_01v8_lvt"
w = 4.0
l = 0.5
fingers = 19
id = 6.441e-6
vds = 0.188
vsb = 0.0
transfer = "input"

[[device]]
name = "mni"
type = "nfet_01v8_lvt"
w = 1.0
l = 0.26
fingers = 27
id = 6.229e-6
vds = 0.219
vsb = 0.0
transfer = "input"
coupling_f = 1.818e-12
gate_node_f = 53.6e-15

# CASCODES
[[device]]
name = "mci"
type = "pfet_01v8_lvt"
w = 4.0
l = 1.0
fingers = 10
id = 6.441e-6
vds = 0.452
vsb = 0.188
transfer = "x"
source = "min"

[[device]]
name = "mcn"
type = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 28
id = 6.227e-6
vds = 0.226
vsb = 0.219
transfer = "x"
source = "mni"

# SERVO REFERENCE CURRENT, DRAWN FROM X THROUGH RREF
# An ac current into xr reaches amp at 0.526 of the same current into x, flat from 10 kHz to 1 MHz
# (ac injection on the same circuit), so both devices count at that share.
[[device]]
name = "mbx"
type = "nfet_01v8_lvt"
w = 2.0
l = 8.0
fingers = 1
id = 2.123e-7
vds = 0.221
vsb = 0.0
transfer = "x"
share = 0.526

[[device]]
name = "mbxc"
type = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 1
id = 2.123e-7
vds = 0.225
vsb = 0.221
transfer = "x"
share = 0.526
source = "mbx"

# SECOND STAGE
# The mirror gives amp 1.33 times the current of m2n: gm of m2p (10.12 uS) over gm and gds of m2d
# and the gds of m2n (6.75, 0.78 and 0.08 uS) in the .op. m2p and m2s count at 0.751 of m2n.
[[device]]
name = "m2n"
type = "nfet_01v8"
w = 0.42
l = 1.0
fingers = 6
id = 4.178e-7
vds = 0.951
vsb = 0.0
transfer = "second stage"
via = "m2n"

[[device]]
name = "m2d"
type = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 3
id = 4.179e-7
vds = 0.249
vsb = 0.0
transfer = "second stage"
via = "m2n"

[[device]]
name = "m2p"
type = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 3
id = 6.669e-7
vds = 0.597
vsb = 0.0
transfer = "second stage"
via = "m2n"
share = 0.751

[[device]]
name = "m2s"
type = "nfet_01v8_lvt"
w = 2.0
l = 8.0
fingers = 3
id = 6.669e-7
vds = 0.603
vsb = 0.0
transfer = "second stage"
via = "m2n"
share = 0.751

# FOLLOWER
[[device]]
name = "mfol"
type = "nfet_03v3_nvt"
w = 1.0
l = 0.6
fingers = 1
id = 2.218e-7
vds = 0.619
vsb = 0.581
transfer = "out"
via = "mfol"

[[device]]
name = "mfsink"
type = "nfet_01v8_lvt"
w = 2.0
l = 8.0
fingers = 1
id = 2.218e-7
vds = 0.581
vsb = 0.0
transfer = "out"
via = "mfol"

# SERVO TRANSCONDUCTOR OUTPUT ON GNI, FULL SHOT NOISE
[[device]]
name = "msb"
type = "nfet_01v8"
w = 2.0
l = 8.0
fingers = 1
id = 1.928e-12
vds = 0.270
vsb = 0.243
transfer = "gate"
gate_of = "mni"
shot = true

[[device]]
name = "msc"
type = "pfet_01v8"
w = 2.0
l = 8.0
fingers = 1
id = 1.928e-12
vds = 0.687
vsb = 0.0
transfer = "gate"
gate_of = "mni"
shot = true

# RESET PAIR AND LEAKAGE RETURN ON IN, FULL SHOT NOISE
[[device]]
name = "mka"
type = "nfet_01v8"
w = 0.42
l = 2.0
fingers = 1
id = 3.535e-12
vds = 0.498
vsb = 0.346
transfer = "in"
shot = true

[[device]]
name = "mkc"
type = "pfet_01v8"
w = 0.42
l = 8.0
fingers = 1
id = 3.535e-12
vds = 0.356
vsb = 0.0
transfer = "in"
shot = true
