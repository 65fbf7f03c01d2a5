# Table grid of the proof-5 test: its five bias points and their neighbours

[op]
vgs = {start = -0.6, stop = 1.8, step = 0.05}
vds = {start = 0.0, stop = 1.2, step = 0.1}
vsb = [0.0, 0.2]

[noise]
vgs = [0.2, 0.55, 0.7]
vds = [0.6]
vsb = [0.0, 0.2]
frequencies = [1.0, 1001.0]

[l]
pfet_01v8_lvt = [1.0]
nfet_01v8_lvt = [0.5]
nfet_03v3_nvt = [0.6]
nfet_01v8 = [1.0]
pfet_01v8 = [8.0]
