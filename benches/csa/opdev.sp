* csa small-signal parameters of the signal path at rest, one finger each, for proof 1, and the
* headroom of each signal device for the sizer's --corners

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

.control
* Instance names hold only on the schematic, so this bench runs with --schematic.
op
.include rest.inc
let gm_min = @m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_mni = @m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_mci = @m.xdut.xmci_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_mcn = @m.xdut.xmcn_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m2a = @m.xdut.xm2a_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m2b = @m.xdut.xm2b_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_m2d = @m.xdut.xm2d_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_m2p = @m.xdut.xm2p_0.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_min = @m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt[id]
let id_mni = @m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_m2a = @m.xdut.xm2a_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_m2b = @m.xdut.xm2b_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_m2t = @m.xdut.xm2t_0.msky130_fd_pr__nfet_01v8_lvt[id]
let id_m2p = @m.xdut.xm2p_0.msky130_fd_pr__pfet_01v8_lvt[id]
echo "gm_min = $&gm_min"
echo "gm_mni = $&gm_mni"
echo "gm_mci = $&gm_mci"
echo "gm_mcn = $&gm_mcn"
echo "gm_m2a = $&gm_m2a"
echo "gm_m2b = $&gm_m2b"
echo "gm_m2d = $&gm_m2d"
echo "gm_m2p = $&gm_m2p"
echo "id_min = $&id_min"
echo "id_mni = $&id_mni"
echo "id_m2a = $&id_m2a"
echo "id_m2b = $&id_m2b"
echo "id_m2t = $&id_m2t"
echo "id_m2p = $&id_m2p"

* HEADROOM AT REST: |VDS| and |vdsat| of each signal device in mV, and amp. The sizer's --corners
* reads them at the ten corners and moves the VDS of a device that follows amp to the window's edges.
let amp_v = v(amp)
echo "amp_v = $&amp_v"
let vds_min = abs(@m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt[vds])*1e3
let vdsat_min = abs(@m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let vds_mni = abs(@m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
let vdsat_mni = abs(@m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let vds_mci = abs(@m.xdut.xmci_0.msky130_fd_pr__pfet_01v8_lvt[vds])*1e3
let vdsat_mci = abs(@m.xdut.xmci_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let vds_mcn = abs(@m.xdut.xmcn_0.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
let vdsat_mcn = abs(@m.xdut.xmcn_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let vds_m2a = abs(@m.xdut.xm2a_0.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
let vdsat_m2a = abs(@m.xdut.xm2a_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let vds_m2b = abs(@m.xdut.xm2b_0.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
let vdsat_m2b = abs(@m.xdut.xm2b_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let vds_m2t = abs(@m.xdut.xm2t_0.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
let vdsat_m2t = abs(@m.xdut.xm2t_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let vds_m2p = abs(@m.xdut.xm2p_0.msky130_fd_pr__pfet_01v8_lvt[vds])*1e3
let vdsat_m2p = abs(@m.xdut.xm2p_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
echo "vds_min_mv = $&vds_min"
echo "vdsat_min_mv = $&vdsat_min"
echo "vds_mni_mv = $&vds_mni"
echo "vdsat_mni_mv = $&vdsat_mni"
echo "vds_mci_mv = $&vds_mci"
echo "vdsat_mci_mv = $&vdsat_mci"
echo "vds_mcn_mv = $&vds_mcn"
echo "vdsat_mcn_mv = $&vdsat_mcn"
echo "vds_m2a_mv = $&vds_m2a"
echo "vdsat_m2a_mv = $&vdsat_m2a"
echo "vds_m2b_mv = $&vds_m2b"
echo "vdsat_m2b_mv = $&vdsat_m2b"
echo "vds_m2t_mv = $&vds_m2t"
echo "vdsat_m2t_mv = $&vdsat_m2t"
echo "vds_m2p_mv = $&vds_m2p"
echo "vdsat_m2p_mv = $&vdsat_m2p"
.endc

.end
