* vref buffer loop gain by voltage and current injection
.include loop.spice
.include nodeset.spice
.option keepopinfo
.param iload=0

* ----------------------------------------------------------------------------
* Voltage injection
* ----------------------------------------------------------------------------

vsupv  vddv  0     {vdd}
xv     vddv  0     vrefv fbv vref_loop
cloadv vrefv 0     {cload}
iloadv vrefv 0     dc {iload}
vinjv  fbv   vrefv dc 0 ac 1

* ----------------------------------------------------------------------------
* Current injection
* ----------------------------------------------------------------------------

vsupi  vddi  0     {vdd}
xi     vddi  0     vrefi fbi vref_loop
cloadi vrefi 0     {cload}
iloadi vrefi 0     dc {iload}
vinji  fbi   vrefi dc 0
iinji  0     fbi   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The load draws iload from vref, so -100n pushes 100 nA into it. The xhigh
* lengths follow restore_temp through the reset: tnom as ngspice runs the kit
* model, the corner temperature with the body coefficient restored. Each ac
* keeps its own operating point (keepopinfo), the one that the guard reads.
foreach restored 0 1
  foreach load -100n 0 100n
    if $restored
      alterparam restore_temp=$&restore_corner
      set state = restored
    else
      alterparam restore_temp=$&restore_tnom
      set state = asrun
    end
    alterparam iload=$load
    reset

    ac dec 40 1 100Meg
    set table = ac_{$state}_{$load}.txt
    wrdata $table v(vrefv) v(fbv) i(vinji)

    setplot previous
    let load=$load
    setscale load
    set table = op_{$state}_{$load}.txt
    wrdata $table v(vddv) i(vsupv) v(vrefv) v(fbv)
    + v(xv.pg) v(xv.vpc) v(xv.vnc) v(xv.nst) v(xv.ng) v(xv.r1top) v(xv.gout)
    + v(xv.vr) v(xv.n1) v(xv.out1) v(xv.tail) v(xv.vns) v(xv.cz)
    + v(vddi) i(vsupi) v(vrefi) v(fbi)
    + v(xi.pg) v(xi.vpc) v(xi.vnc) v(xi.nst) v(xi.ng) v(xi.r1top) v(xi.gout)
    + v(xi.vr) v(xi.n1) v(xi.out1) v(xi.tail) v(xi.vns) v(xi.cz)
  end
end
.endc

.end
