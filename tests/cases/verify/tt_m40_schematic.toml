# ngspice's figures at tt_m40 on the schematic of the committed sizing, from
# `also-sized verify csa --corners tt --mc 2 --seed 11 --schematic -j 2` on fcb0440 with the verify
# command of the commit that adds this file, 2026-12-25: gm of all fingers of each device, from the
# opdev bench's one finger times the fingers
gm_min = 108.0e-6
gm_mni = 150.1e-6
idd_ua = 8.377
pm_deg = 82.71
crossover_hz = 2.241e6
enc_full_shot_e = 32.69
mv_per_fc_amp = 241.1
