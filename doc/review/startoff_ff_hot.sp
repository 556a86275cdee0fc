* start-up device off current ff 85C 1.98V
* ---------------------------------------------------------------------------
* startoff_ff_hot.sp: start-up device off current, ff 85 C
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vgate=0
vpg  pg  0 1.5
vpc  vpc 0 1.2
vnst nst 0 {vgate}
vpa pg pa 0
vpb pg pb 0
vpc2 pg pc 0
vpd pg pd 0
vpe pg pe 0
vqa vpc qa 0
vqb vpc qb 0
vqc vpc qc 0
vqd vpc qd 0
vqe vpc qe 0
XA  pa nst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB  pb nst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC  pc nst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
XD  pd nst 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XE  pe nst 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
XA2 qa nst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2 qb nst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
XC2 qc nst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
XD2 qd nst 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XE2 qe nst 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
.control
set num_threads=1
foreach vg 0 0.015
  alterparam vgate=$vg
  reset
  op
  echo "vgs=$vg  pg(1.5V) / vpc(1.2V) currents in pA"
  print i(vpa)*1e12 i(vpb)*1e12 i(vpc2)*1e12 i(vpd)*1e12 i(vpe)*1e12
  print i(vqa)*1e12 i(vqb)*1e12 i(vqc)*1e12 i(vqd)*1e12 i(vqe)*1e12
end
.endc
.end
