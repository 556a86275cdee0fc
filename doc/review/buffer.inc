* ---------------------------------------------------------------------------
* buffer.inc: stand-in two-stage buffer of the review
* ---------------------------------------------------------------------------
* two-stage buffer test cell, kit devices
* ports: vdd vr inverting-gate(moved units) second-unit gate output
.subckt buf vdd vr gx gb out iu=62n cc=5p
Iu   pb 0 {iu}
XPB  pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPT  tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XP1a d1 gx tail tail sky130_fd_pr__pfet_01v8 w=20 l=1
XP1b d1 gb tail tail sky130_fd_pr__pfet_01v8 w=20 l=1
XP2a o1 vr tail tail sky130_fd_pr__pfet_01v8 w=20 l=1
XP2b o1 vr tail tail sky130_fd_pr__pfet_01v8 w=20 l=1
XN1  d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XN2  o1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
XNO  out o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XPL1 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPL2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPL3 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
Cc   o1 out {cc}
.ends
