* vref supply sweep: a DC sweep of vdd up over the span and one down

xdut vdd 0 vref vref
vsup vdd 0 {vdd}
cl vref 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* In the sign-off's compatibility mode ngspice solves every point of a .dc
* afresh as an operating point, and Newton's method with gmin stepping put
* the resistor strings in the false state of the xhigh body at some points.
* optran finds each operating point instead as the end of a 0.2 ms
* transient at a step of at most 5 us, with no first iteration, no gmin or
* source stepping and no supply ramp, and the truncation-error tolerance
* of the start-up benches. daptile.measure guards every point.
option trtol=1
optran 0 0 0 5u 200u 0
dc vsup 1.62 1.98 0.01
wrdata sweep_up.txt v(vdd) v(vref) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
dc vsup 1.98 1.62 -0.01
wrdata sweep_down.txt v(vdd) v(vref) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
.endc

.end
