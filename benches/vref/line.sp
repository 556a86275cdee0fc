* vref line regulation: start-up transients at 0.9, 1 and 1.1 times vdd
.param supply_scale=1

xdut vdd 0 vref vref
vsup vdd 0 pwl(0 0 10u {supply_scale*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach factor 0.9 1 1.1
  alterparam supply_scale=$factor
  reset
  tran 1u 1e-3
  set table = line_{$factor}.txt
  wrdata $table v(vref) v(vdd)
end
.endc

.end
