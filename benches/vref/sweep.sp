* vref supply sweep: a DC sweep of vdd up over the span and one down

xdut vdd 0 vref vref
vsup vdd 0 {vdd}
cl vref 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsup 1.62 1.98 0.01
wrdata sweep_up.txt v(vdd) v(vref) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
dc vsup 1.98 1.62 -0.01
wrdata sweep_down.txt v(vdd) v(vref) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
.endc

.end
