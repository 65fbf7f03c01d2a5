* One finger of the th switch held off (gate and body at vss), drain and source at the same level:
* the drain-to-source capacitance that specs/peak_th.toml's source_drain table holds, at tt 27 C.
* LIBRARY is replaced with the kit's combined library by tests/test_size_th.py.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.lib LIBRARY tt
.temp 27
vd d 0 dc 0.2
vs s 0 dc 0.2 ac 1
vg g 0 0
vb b 0 0
xm d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.control
foreach level 0.2 0.4 0.6 0.8 1.0
  alter vd dc = $level
  alter vs dc = $level
  ac lin 1 1meg 1meg
  let farads = imag(i(vd))/(2*pi*1e6)
  echo "source_drain $level $&farads"
end
.endc
.end
