* ---------------------------------------------------------------------------
* core.inc: small cascoded core of the review
* ---------------------------------------------------------------------------
* cascoded beta multiplier test cell with start-up
.subckt core vdd g1 g2 nst ng pg vpc vnc
* PMOS mirror and cascodes
XPA  a1 pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XPCA na vpc a1  vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XPB  b1 pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XPCB pg vpc b1  vdd sky130_fd_pr__pfet_01v8 w=4 l=1

* NMOS core and cascodes
XNC1 na vnc n1 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XN1  n1 ng  0  0 sky130_fd_pr__nfet_01v8 w=4 l=2
XNC2 pg vnc n2 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XN2  n2 ng  r1 0 sky130_fd_pr__nfet_01v8 w=32 l=2
R1   r1 0 600k
Vdi  na ng 0

* PMOS cascode bias
XPD  vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=15
XND  vpc ng  0   0   sky130_fd_pr__nfet_01v8 w=4 l=2

* NMOS cascode bias
XPF  f1  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XPCF vnc vpc f1  vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XNF  vnc vnc 0   0   sky130_fd_pr__nfet_01v8 w=1 l=15

* start-up
XU1  u1  vnc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=15
XU2  u2  vnc u1  vdd sky130_fd_pr__pfet_01v8 w=1 l=15
XU3  nst vnc u2  vdd sky130_fd_pr__pfet_01v8 w=1 l=15
XSD  nst ng  0   0   sky130_fd_pr__nfet_01v8 w=4 l=2
XST1 pg  g1  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.5
XST2 vpc g2  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
