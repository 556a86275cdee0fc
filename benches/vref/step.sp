* vref buffer step at the inverting input for the phase margin check
.include loop.spice
.param iload=100n

vsup  vdd  0    {vdd}
xdut  vdd  0    vref fb vref_loop
cload vref 0    {cload}
iload vref 0    dc {iload}
vstep fb   vref dc 0 pulse(0 -2e-3 5u 10n 10n 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A source from vref to the moved gates that steps by -2 mV moves vref as a
* +2 mV step of vr would. The load draws 100 nA from vref.
foreach restored 0 1
  if $restored
    alterparam restore_temp=$&restore_corner
    set state = restored
  else
    alterparam restore_temp=$&restore_tnom
    set state = asrun
  end
  reset
  tran 10n 105u 0 50n
  set table = step_{$state}.txt
  wrdata $table v(vref) v(fb) i(vsup) v(vdd)
  + v(xdut.pg) v(xdut.vpc) v(xdut.vnc) v(xdut.nst) v(xdut.ng) v(xdut.r1top)
  + v(xdut.gout) v(xdut.vr) v(xdut.n1) v(xdut.out1) v(xdut.tail) v(xdut.vns)
  + v(xdut.cz)
end
.endc

.end
