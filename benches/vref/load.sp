* vref load regulation: steps of -100 and +100 nA after the start-up transient

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

* A positive load current is drawn out of vref, so the output PMOS sources it.
* The loads are steps of the start-up transient and not operating points. An
* op at -100 nA starts afresh, and at sf and at fs, 85 C it solved the zero
* resistor, whose far end carries no DC current, in the false state of the
* xhigh body.
xdut  vdd 0 vref vref
vsup  vdd 0 pwl(0 0 10u {vdd})
iload vref 0 pwl(0 0 1e-3 0 1.001e-3 -100n 1.2e-3 -100n 1.201e-3 100n 1.4e-3 100n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-up transient and the load steps, in the ladder of the startup bench
set settled = 0
foreach maxstep 5u 1u 0.2u
  if $settled eq 0
    reset
    option trtol=1
    option noopiter
    tran 1u 1.4e-3 0 $maxstep
    let last = length(time) - 1
    let high = v(vdd)[last] + 0.5
    let void = abs(i(vsup)[last]) gt 10e-6
    foreach net vref xdut.pg xdut.vpc xdut.vnc xdut.nst xdut.ng xdut.r1top xdut.gout xdut.vr xdut.vns xdut.out1 xdut.tail
      let void = void or (v($net)[last] gt high) or (v($net)[last] lt -0.5)
    end
    if void
      echo "note: the run ended in the false state with a maximum step of $maxstep"
    else
      set settled = 1
    end
  end
end
wrdata load_tran.txt v(vref) i(vsup) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
.endc

.end
