* drain noise of the kit nfet_01v8 and pfet_01v8, w 0.42 l 8, at 4 pA against full shot noise

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The default gmin of 1 pS beside each drain junction would pass 0.3 pA, so it is cut to 1 fS.
.option gmin=1e-15
.temp 27

* DRAIN FEED
* The inductor holds each drain at its DC source and is open at 316 kHz, so the drain noise current
* leaves through the 1 F coupling into the noiseless 1 kohm, far below the device's output resistance.

* NFET
vgnfet gate_nfet 0 0.3 ac 1
vdnfet supply_nfet 0 0.3
lnfet supply_nfet drain_nfet 1e9
xnfet drain_nfet gate_nfet 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
cnfet drain_nfet out_nfet 1
rnfet out_nfet 0 1k noisy=0

* PFET
* Its gate and drain sources point up to ground, so both devices bisect on positive values.
vgpfet 0 gate_pfet 0.3 ac 1
vdpfet 0 supply_pfet 0.3
lpfet supply_pfet drain_pfet 1e9
xpfet drain_pfet gate_pfet 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
cpfet drain_pfet out_pfet 1
rpfet out_pfet 0 1k noisy=0

.control
foreach kind nfet pfet
  * GATE FOR 4 PA
  * Bounds live in shell variables, because each op opens a new plot that hides earlier vectors.
  set low = 0
  set high = 0.9
  repeat 24
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter vg$kind dc = $middle
    op
    if -i(vd$kind) < 4e-12
      set low = $middle
    else
      set high = $middle
    end
    destroy all
  end

  * DRAIN NOISE AT 316 KHZ
  op
  let drain = -i(vd$kind)
  set drain = "$&drain"
  noise v(out_$kind) vg$kind lin 1 316k 316k
  let drain_pa = $drain*1e12
  let fraction = (onoise_spectrum/1k)^2/(2*echarge*$drain)
  echo "drain_pa_$kind = $&drain_pa"
  echo "shot_fraction_$kind = $&fraction"
  destroy all
end
.endc

.end
