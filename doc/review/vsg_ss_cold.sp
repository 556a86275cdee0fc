* pfet source-gate voltage at 31 nA, ss -40C
* ---------------------------------------------------------------------------
* vsg_ss_cold.sp: pfet_01v8 source-gate voltage at 31 nA
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
I1 0 s 31n
vg g 0 0
XA 0 g s s sky130_fd_pr__pfet_01v8 w=4 l=2
I2 0 s2 31n
XB 0 g s2 s2 sky130_fd_pr__pfet_01v8 w=20 l=1
I3 0 s3 31n
XC 0 g s3 s3 sky130_fd_pr__pfet_01v8 w=40 l=0.5
I4 0 s4 62n
XD 0 g s4 s4 sky130_fd_pr__pfet_01v8 w=2 l=4
I5 0 s5 62n
XE 0 g s5 s5 sky130_fd_pr__pfet_01v8 w=10 l=10
vb b 0 1.62
I6 0 s6 31n
XF 0 g s6 b sky130_fd_pr__pfet_01v8 w=20 l=1
.control
set num_threads=1
op
print v(s) v(s2) v(s3) v(s4) v(s5) v(s6)
.endc
.end
