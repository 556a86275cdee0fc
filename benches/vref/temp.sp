* vref temperature coefficient: start-up transients from -40 to 85 C

xdut  vdd 0 vref vref
vsup  vdd 0 pwl(0 0 10u {vdd})
btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every transient runs with a truncation-error tolerance of 1 and a maximum
* step of 5 us. A run that still ends in the false state of the xhigh body
* model (supply current or a probed net out of range, as daptile.measure
* guards) is run again with a maximum step of 1 us, then 0.2 us. A reset
* drops the option, so it is set again before every attempt.

* A reset returns the circuit to its own temperature, so temp is set after
* it. The sense source records the temperature that was simulated.
foreach temperature -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  set settled = 0
  foreach maxstep 5u 1u 0.2u
    if $settled eq 0
      reset
      set temp=$temperature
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
        echo "note: the run at $temperature C ended in the false state with a maximum step of $maxstep"
      else
        set settled = 1
      end
    end
  end
  set table = temp_{$temperature}.txt
  wrdata $table v(vref) v(tsense) i(vsup) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout)
end
.endc

.end
