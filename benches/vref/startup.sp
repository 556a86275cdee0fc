* vref start-up: settling, supply current and start-up device current
.param cload=0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut  vdd 0 vref vref
vsup  vdd 0 pwl(0 0 10u {vdd})
cload vref 0 {cload}

* ----------------------------------------------------------------------------
* Start-up device replicas
* ----------------------------------------------------------------------------

* The replicas sit at copies of the labelled node voltages, so they load
* nothing in the block and carry the current that mnst and mnst2 carry.
epg    rpg  0 xdut.pg  0 1
epc    rpc  0 xdut.vpc 0 1
enst   rnst 0 xdut.nst 0 1
vst1   rpg  dst1 0
vst2   rpc  dst2 0
xmnst  dst1 rnst 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xmnst2 dst2 rnst 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every transient runs with a truncation-error tolerance of 1 and a maximum
* step of 5 us. A run that still ends in the false state of the xhigh body
* model (supply current or a probed net out of range, as daptile.measure
* guards) is run again with a maximum step of 1 us, then 0.2 us. The
* initial point at zero supply is found without the first Newton iteration
* (noopiter), because with the start-up device deleted that iteration put
* R1 in the false state at tt before the ramp began. A reset drops the
* options, so they are set again before every attempt.

* no load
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
      echo "note: the unloaded run ended in the false state with a maximum step of $maxstep"
    else
      set settled = 1
    end
  end
end
wrdata startup_noload.txt v(vref) i(vsup) i(vst1) i(vst2) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)

* 10 pF on vref
alterparam cload=10p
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
      echo "note: the loaded run ended in the false state with a maximum step of $maxstep"
    else
      set settled = 1
    end
  end
end
wrdata startup_load.txt v(vref) i(vsup) i(vst1) i(vst2) v(vdd) v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top) v(xdut.gout) v(xdut.vr) v(xdut.vns) v(xdut.out1) v(xdut.tail)
.endc

.end
