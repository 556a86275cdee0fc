* buffer start-up settling, ss -40C 1.62V, low bias
* ---------------------------------------------------------------------------
* settle_ss_cold_47n.sp: stand-in buffer settling at low bias
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include buffer.inc
.temp -40
.param iu=47n cc=5p cl=10p

vdd vdd 0 pwl(0 0 10u 1.62)
vr  vr  0 pwl(0 0 10u 0.72)
XA  vdd vr oa oa oa buf iu={iu} cc={cc}
CLa oa 0 {cl}

.control
set num_threads=1
foreach ccv 2p 5p
  foreach clv 0.1p 10p
    alterparam cc=$ccv
    alterparam cl=$clv
    reset
    tran 0.2u 1m
    meas tran vfin avg v(oa) from=0.9m to=1m
    let vhi = vfin*1.01
    let vlo = vfin*0.99
    meas tran tlo when v(oa)=$&vlo cross=last
    meas tran thi when v(oa)=$&vhi cross=last
    meas tran vmax max v(oa) from=10u to=1m
    echo "SETTLE cc=$ccv cl=$clv vfin=$&vfin tlo=$&tlo thi=$&thi vmax=$&vmax"
    destroy all
  end
end
.endc
.end
