* csa supply current and recovery after charges of +-1, +-3 and +-10 fC, the overload of a track

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 {cdet}
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* CHARGES
* Each charge is Q / 10 ns for 10 ns with 1 ns edges, and positive charge drives amp down. The two
* largest come last and 20 and 40 ms apart, because after -10 fC the nfet input's servo, wound up
* while amp sat at vdd, takes up to about 30 ms at -40 C to bring amp back. ib is fed from vdd, so
* i(vdd) already holds the bias current.
iq 0 in dc 0 pwl(
+ 0 0 100.0u 0 100.001u 0.1u 100.009u 0.1u 100.010u 0
+ 5.1m 0 5.100001m -0.1u 5.100009m -0.1u 5.10001m 0
+ 10.1m 0 10.100001m 0.3u 10.100009m 0.3u 10.10001m 0
+ 15.1m 0 15.100001m -0.3u 15.100009m -0.3u 15.10001m 0
+ 20.1m 0 20.100001m 1u 20.100009m 1u 20.10001m 0
+ 40.1m 0 40.100001m -1u 40.100009m -1u 40.10001m 0)

.options method=gear

.control
* The step is held to 2 us so that no surge is missed; the pwl's breakpoints refine it at each charge.
* Gear integration, because the trapezoidal rule rings on i(vdd) by up to 2 uA point to point while
* amp sits at the rail (review row V8).
tran 1u 80.1m 0 2u
.include rest_tran.inc
let idd_ua = -i(vdd)*1e6
wrdata overload_trace.txt idd_ua v(amp)
.endc

.end
