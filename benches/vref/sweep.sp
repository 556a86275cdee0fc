* vref supply sweep: slow ramp of vdd up to 1.1 and back to 0.825 times vdd

xdut vdd 0 vref vref
vsup vdd 0 pwl(0 0 10u {0.05*vdd} 10e-3 {1.1*vdd} 12.5e-3 {0.825*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ngspice's .dc under the kit's hs compatibility solves every point from
* scratch, so it cannot show a second state. A ramp of 0.2 V/ms follows the
* circuit from point to point, and its own lag parts the halves by 0.03 mV.
* The first 90 mV take 10 us and the ramp turns back at 1.485 V, because
* the hot corners take thousands of steps with the supply near 0 V.
tran 50u 12.5e-3
wrdata sweep.txt v(vdd) v(vref)
.endc

.end
