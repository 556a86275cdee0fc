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

* no load
tran 1u 1e-3
wrdata startup_noload.txt v(vref) i(vsup) i(vst1) i(vst2)

* 10 pF on vref
alterparam cload=10p
reset
tran 1u 1e-3
wrdata startup_load.txt v(vref) i(vsup) i(vst1) i(vst2)
.endc

.end
