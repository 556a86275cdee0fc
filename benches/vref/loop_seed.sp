* vref buffer operating point that seeds the loop analyses
.include loop.spice

vsup vdd 0    {vdd}
xs   vdd 0    vref fb vref_loop
vfb  fb  vref 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let point = 0
setscale point
wrdata seed.txt v(vdd) i(vsup) v(vref) v(fb)
+ v(xs.pg) v(xs.vpc) v(xs.vnc) v(xs.nst) v(xs.ng) v(xs.r1top) v(xs.gout)
+ v(xs.vr) v(xs.n1) v(xs.out1) v(xs.tail) v(xs.vns) v(xs.cz)
.endc

.end
