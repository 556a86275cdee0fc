* vref buffer start-up transient that seeds the loop analyses
.include loop.spice

vsup vdd 0    pwl(0 0 10u {vdd})
xs   vdd 0    vref fb vref_loop
vfb  fb  vref 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* An operating point alone can land in the false state of the xhigh body
* model, so the seed is the end of a start-up transient with the step ladder
* of the startup bench.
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
    foreach net vref xs.pg xs.vpc xs.vnc xs.nst xs.ng xs.r1top xs.gout xs.vr xs.n1 xs.out1 xs.tail xs.vns xs.cz
      let void = void or (v($net)[last] gt high) or (v($net)[last] lt -0.5)
    end
    if void
      echo "note: the seed ended in the false state with a maximum step of $maxstep"
    else
      set settled = 1
    end
  end
end
wrdata seed.txt v(vdd) i(vsup) v(vref) v(fb)
+ v(xs.pg) v(xs.vpc) v(xs.vnc) v(xs.nst) v(xs.ng) v(xs.r1top) v(xs.gout)
+ v(xs.vr) v(xs.n1) v(xs.out1) v(xs.tail) v(xs.vns) v(xs.cz)
.endc

.end
