# Table grid of the small table set in this folder, for the lookup tests

[op]
vgs = {start = -0.6, stop = 1.8, step = 0.05}
vds = {start = 0.0, stop = 1.2, step = 0.1}
vsb = [0.0, 0.4]

[noise]
vgs = {start = 0.0, stop = 1.2, step = 0.2}
vds = [0.3, 0.6]
vsb = [0.0]
frequencies = [1.0, 1001.0]

[l]
pfet_01v8_lvt = [0.5, 1.0]
nfet_01v8_lvt = [0.5, 1.0]
nfet_03v3_nvt = [0.6]
