* core start-up with and without the second start-up device, ss -40C 1.62V
* ---------------------------------------------------------------------------
* core_start_ss_cold.sp: small core start-up variants, ss -40 C
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include core.inc
.temp -40
vdd vdd 0 pwl(0 0 10u 1.62)

* mnst only, plan before C3
XA vdd na 0  na nga pga vpca vnca core
* mnst and mnst2, C3
XB vdd nb nb nb ngb pgb vpcb vncb core
* mnst2 only, start-up deleted fault under C3
XC vdd 0  nc nc ngc pgc vpcc vncc core
* no start-up device
XD vdd 0  0  nd ngd pgd vpcd vncd core

.control
set num_threads=1
save all @m.xa.xst1.msky130_fd_pr__nfet_01v8[id] @m.xa.xst2.msky130_fd_pr__nfet_01v8[id] @m.xb.xst1.msky130_fd_pr__nfet_01v8[id] @m.xb.xst2.msky130_fd_pr__nfet_01v8[id] @m.xc.xst1.msky130_fd_pr__nfet_01v8[id] @m.xc.xst2.msky130_fd_pr__nfet_01v8[id] @m.xd.xst1.msky130_fd_pr__nfet_01v8[id] @m.xd.xst2.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 1m
foreach cs a b c d
  meas tran icore find i(v.x{$cs}.vdi) at=1m
  meas tran vnst find v(n$cs) at=1m
  meas tran vvnc find v(vnc$cs) at=1m
  meas tran vvpc find v(vpc$cs) at=1m
  meas tran vpg find v(pg$cs) at=1m
  meas tran ist1 find @m.x{$cs}.xst1.msky130_fd_pr__nfet_01v8[id] at=1m
  meas tran ist2 find @m.x{$cs}.xst2.msky130_fd_pr__nfet_01v8[id] at=1m
  echo "CORE $cs icore=$&icore nst=$&vnst vnc=$&vvnc vpc=$&vvpc pg=$&vpg ist1=$&ist1 ist2=$&ist2"
end
.endc
.end
