* csa operating point and output window headroom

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
* REST POINT
* ib is fed from the vdd node, so i(vdd) already holds the bias current.
op
.include rest.inc
let idd_ua = -i(vdd)*1e6
let amp_v = v(amp)
let out_v = v(out)
let in_v = v(in)
let x_v = v(xdut.x)
let gni_v = v(xdut.gni)
let sense_mv = (v(xdut.x) - v(xdut.xn))*1e3
let servo_ref_mv = (v(xdut.x) - v(xdut.xr))*1e3
echo "idd_ua = $&idd_ua"
echo "amp_v = $&amp_v"
echo "out_v = $&out_v"
echo "in_v = $&in_v"
echo "x_v = $&x_v"
echo "gni_v = $&gni_v"
echo "sense_mv = $&sense_mv"
echo "servo_ref_mv = $&servo_ref_mv"
let vref_rest = v(vref)
set rest = "$&vref_rest"

* HEADROOM AT REST AND AT BOTH WINDOW EDGES
* The reset holds amp at vref, so moving vref walks amp across the output window.
foreach shift 0 -0.325 0.325
  set point = mid
  if $shift < 0
    set point = lo
  end
  if $shift > 0
    set point = hi
  end
  let level = $rest + $shift
  alter vref dc = $&level
  op
  let pin = (v(vdd) - v(xdut.ic))*1e3
  let pcas = (v(xdut.ic) - v(xdut.x))*1e3
  let ncas = (v(xdut.xn) - v(xdut.nc))*1e3
  let nin = v(xdut.nc)*1e3
  let pair_in = (v(xdut.m2d) - v(xdut.tail))*1e3
  let pair_out = (v(amp) - v(xdut.tail))*1e3
  let tail = v(xdut.tail)*1e3
  let stage2_source = (v(vdd) - v(amp))*1e3
  let follower = (v(vdd) - v(out))*1e3
  let follower_sink = v(out)*1e3
  let amp_point = v(amp)
  echo "pin_vsd_{$point}_mv = $&pin"
  echo "pcas_vsd_{$point}_mv = $&pcas"
  echo "ncas_vds_{$point}_mv = $&ncas"
  echo "nin_vds_{$point}_mv = $&nin"
  echo "pair_in_vds_{$point}_mv = $&pair_in"
  echo "pair_out_vds_{$point}_mv = $&pair_out"
  echo "tail_vds_{$point}_mv = $&tail"
  echo "stage2_source_vsd_{$point}_mv = $&stage2_source"
  echo "follower_vds_{$point}_mv = $&follower"
  echo "follower_sink_vds_{$point}_mv = $&follower_sink"
  if $shift ne 0
    echo "amp_{$point}_v = $&amp_point"
  end
end
.endc

.end
