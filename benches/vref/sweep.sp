* vref supply sweep: slow ramp of vdd up to 1.98 V and back to 0

xdut vdd 0 vref vref
vsup vdd 0 pwl(0 0 4e-3 1.6 44e-3 1.98 84e-3 1.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A .dc is replaced by a slow ramp. In the compatibility mode of the
* sign-off's ngspice, .dc started its points with gmin stepping and ran for
* minutes a corner, and a downward .dc that starts at 1.98 V can land in a
* false state of the xhigh body model (vref design review, finding 31). A
* ramp carries the state from point to point. It reaches 1.6 V in 4 ms and
* runs at 9.5 V/s from there to 1.98 V and back, because the buffer's
* compensation capacitor carries a current that follows the supply, and at
* 400 V/s that current offset the output by about 3.5 mV, of opposite sign
* up and down. At 9.5 V/s the two halves differ by about 0.18 mV. The ramp
* ends at 1.6 V, because no figure is read below the span, and the last
* 0.6 ms of a ramp down to 0 V took over 12 000 steps and about 8 minutes at
* tt, 85 C.
tran 20u 84e-3
wrdata sweep.txt v(vdd) v(vref) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout)
.endc

.end
