* vref line regulation: start-up transients at 0.9, 1 and 1.1 times vdd
.param supply_scale=1

xdut vdd 0 vref vref
vsup vdd 0 pwl(0 0 10u {supply_scale*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every transient runs with a truncation-error tolerance of 1 and a maximum
* step of 5 us. A run that still ends in the false state of the xhigh body
* model (supply current or a probed net out of range, as daptile.measure
* guards) is run again with a maximum step of 1 us, then 0.2 us. A reset
* drops the option, so it is set again before every attempt.

foreach factor 0.9 1 1.1
  alterparam supply_scale=$factor
  set settled = 0
  foreach maxstep 5u 1u 0.2u
    if $settled eq 0
      reset
      option trtol=1
      option noopiter
      tran 1u 1e-3 0 $maxstep
      let last = length(time) - 1
      let high = v(vdd)[last] + 0.5
      let void = abs(i(vsup)[last]) gt 10e-6
      foreach net vref xdut.pg xdut.vpc xdut.vnc xdut.nst xdut.ng xdut.r1top xdut.gout
        let void = void or (v($net)[last] gt high) or (v($net)[last] lt -0.5)
      end
      if void
        echo "note: the run at $factor of vdd ended in the false state with a maximum step of $maxstep"
      else
        set settled = 1
      end
    end
  end
  set table = line_{$factor}.txt
  wrdata $table v(vref) v(vdd) i(vsup) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout)
end
.endc

.end
