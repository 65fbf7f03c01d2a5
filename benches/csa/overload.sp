* csa supply current and recovery after charges of +-1, +-3 and +-10 fC, the overload of a track

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
vtest test 0 0.6
ib vdd ibias 0.22u
cdet in 0 500f
vloop amp fb 0
cl out 0 100f
xdut in test amp fb out vref ibias vdd vss csa

* CHARGES
* One run: each charge is Q / 10 ns for 10 ns (a trapezoid of 1 ns edges and that area), in the order
* +1, -1, +3, -3 fC at 100 us, 5.1, 10.1 and 15.1 ms, then +10 fC at 20.1 ms and -10 fC at 40.1 ms, so
* that amp has 20 ms to return after +10 fC and 40 ms after -10 fC, where the servo of the nfet
* input, wound up while amp sat at vdd, sets the time at -40 C. Positive charge drives amp down. ib is
* fed from the vdd node, so i(vdd) already holds the bias current.
iq 0 in dc 0 pwl(
+ 0 0 100.0u 0 100.001u 0.1u 100.009u 0.1u 100.010u 0
+ 5.1m 0 5.100001m -0.1u 5.100009m -0.1u 5.10001m 0
+ 10.1m 0 10.100001m 0.3u 10.100009m 0.3u 10.10001m 0
+ 15.1m 0 15.100001m -0.3u 15.100009m -0.3u 15.10001m 0
+ 20.1m 0 20.100001m 1u 20.100009m 1u 20.10001m 0
+ 40.1m 0 40.100001m -1u 40.100009m -1u 40.10001m 0)

.control
* The step is held to 2 us so that a surge is sampled, and to 2 ns around each charge by the pwl's
* breakpoints. overload_trace.txt holds time, the supply current in uA and amp in V, at every
* step ngspice takes.
tran 1u 80.1m 0 2u
let idd_ua = -i(vdd)*1e6
wrdata overload_trace.txt idd_ua v(amp)
.endc

.end
