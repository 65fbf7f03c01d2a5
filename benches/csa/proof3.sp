* csa shaped noise in a transient record, driven by trnoise stand-ins for the input devices

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* INPUT DEVICE STAND-INS
* One source across drain and source of each input group. They reach the cell's drain nets by their
* flattened names, so the cell stays as committed, and the names hold on the schematic only.
* also_sized.proof3 writes the include in the run folder, first with zero amplitudes and no record
* for the densities, then with the sized sources and the record's length.
.include proof3_sources.inc
imin vdd xdut.ic dc 0 ac 1 trnoise({na_min} {step} {alpha_min} {namp_min})
imni xdut.nc vss dc 0 ac 1 trnoise({na_mni} {step} {alpha_mni} {namp_mni})
.csparam step={step}
.csparam settle={settle}
.csparam stop={stop}
.csparam fingers_min={fingers_min}
.csparam fingers_mni={fingers_mni}

* CR-RC SHAPER
eshape_in shape_in 0 out 0 1
chp shape_in hp 1p
rhp hp 0 {peaking/1p} noisy=0
eshape_mid shape_mid 0 hp 0 1
rlp shape_mid shaped {peaking/1p} noisy=0
clp shaped 0 1p

.control
set wr_vecnames
set wr_singlescale
op
.include rest.inc
echo "step_s $&step" > proof3_setup.txt

if stop = 0
* DRAIN NOISE AT SHAPED
* ngspice reports each finger on its own. The fingers of a group share every net, so finger 0 times
* the count is the group.
  noise v(shaped) imin dec 50 10 1g 1
  setplot noise1
  let out_white_min = fingers_min*onoise.m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt.id^2
  let out_flicker_min = fingers_min*onoise.m.xdut.xmin_0.msky130_fd_pr__pfet_01v8_lvt.1overf^2
  let out_white_mni = fingers_mni*onoise.m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt.id^2
  let out_flicker_mni = fingers_mni*onoise.m.xdut.xmni_0.msky130_fd_pr__nfet_01v8_lvt.1overf^2
  wrdata proof3_densities.txt out_white_min out_flicker_min out_white_mni out_flicker_mni

* TRANSFER FROM EACH STAND-IN
  alter imni acmag = 0
  ac dec 50 10 1g
  let transfer_min = vm(shaped)^2
  wrdata proof3_transfer_min.txt transfer_min
  alter imin acmag = 0
  alter imni acmag = 1
  ac dec 50 10 1g
  let transfer_mni = vm(shaped)^2
  wrdata proof3_transfer_mni.txt transfer_mni
else
* RECORD
  tran $&step $&stop $&settle $&step
  linearize v(shaped)
  wrdata proof3_record.txt v(shaped)
end
.endc

.end
