* buffer loop gain, two injections, ss -40C
* ---------------------------------------------------------------------------
* loop_ss_cold_1.62.sp: stand-in buffer loop gain at 1.62 V
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include buffer.inc
.temp -40
.param iu=62n cc=5p cl=10p il=0 vsup=1.62

vdd vdd 0 {vsup}
vr  vr  0 0.72

* voltage injection copy
XA  vdd vr xa xa oa buf iu={iu} cc={cc}
Vza xa oa dc 0 ac 1
CLa oa 0 {cl}
ILa oa 0 dc {il}

* current injection copy
XB  vdd vr xb xb ob buf iu={iu} cc={cc}
Vzb xb ob dc 0 ac 0
Izb 0 ob dc 0 ac 1
CLb ob 0 {cl}
ILb ob 0 dc {il}

.control
set num_threads=1
foreach ccv 1p 2p 5p 10p
  foreach ilv -100n 0 100n
    alterparam cc=$ccv
    alterparam il=$ilv
    reset
    op
    let vo = v(oa)
    let vt = v(xa.tail)
    let inmos = @m.xa.xno.msky130_fd_pr__nfet_01v8[id]
    echo "OP cc=$ccv il=$ilv vout=$&vo vtail=$&vt inmos=$&inmos"
    ac dec 40 1 10Meg
    let tv = -v(oa)/v(xa)
    let ti = (1 + i(vzb))/(-i(vzb))
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0 fall=1
    meas ac ph find tph at=ugf
    let pm = 180 + ph
    let a0 = tdb[0]
    echo "RESULT cc=$ccv il=$ilv a0db=$&a0 ugf=$&ugf pm=$&pm"
    destroy all
  end
end
.endc
.end
