* vref supply rejection at 100 Hz into 10 Mohm and 0.1 pF

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------

xdut  vdd 0 vref vref
vsup  vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rload vref 0 10meg
cload vref 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* start-up transient, as in the startup bench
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
wrdata psrr_tran.txt v(vref) i(vsup) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)

* The operating point is solved afresh, and the default route ended in the
* false state of the xhigh body at ff, 85 C, so a void point is solved again
* without the first iteration and then without gmin stepping. The ac
* analysis keeps the options of the route that held.
set solved = 0
foreach route 1 2 3
  if $solved eq 0
    reset
    if $route eq 2
      option noopiter
    end
    if $route eq 3
      option gminsteps=0
    end
    op
    let high = v(vdd) + 0.5
    let void = abs(i(vsup)) gt 10e-6
    foreach net vref xdut.pg xdut.vpc xdut.vnc xdut.nst xdut.ng xdut.r1top xdut.gout xdut.vr xdut.vns xdut.out1 xdut.tail
      let void = void or (v($net) gt high) or (v($net) lt -0.5)
    end
    if void
      echo "note: the operating point by route $route of 3 ended in the false state"
    else
      set solved = 1
    end
  end
end
print v(vref) i(vsup) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail) > psrr_op.txt

* supply gain at 100 Hz
ac lin 1 100 100
let psrr_hz = real(frequency)
let supply_gain = mag(v(vref))/mag(v(vdd))
print psrr_hz supply_gain > psrr_ac.txt
.endc

.end
