* vref temperature coefficient: start-up transients from -40 to 85 C

xdut  vdd 0 vref vref
vsup  vdd 0 pwl(0 0 10u {vdd})
btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A reset returns the circuit to its own temperature, so temp is set after
* it. The sense source records the temperature that was simulated.
foreach temperature -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  reset
  set temp=$temperature
  tran 1u 1e-3
  set table = temp_{$temperature}.txt
  wrdata $table v(vref) v(tsense)
end
.endc

.end
