* vref temperature coefficient with the xhigh body coefficient restored
.include restored.spice

xdut  vdd 0 vref vref
vsup  vdd 0 pwl(0 0 10u {vdd})
btemp tsense 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A reset returns the circuit to its own temperature, so temp is set after
* it. The xhigh lengths follow restore_temp through the reset.
foreach temperature -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  alterparam restore_temp=$temperature
  reset
  set temp=$temperature
  tran 1u 1e-3
  set table = temp_{$temperature}.txt
  wrdata $table v(vref) v(tsense)
end
.endc

.end
