* milli.spice: values that ngspice reads as milli
* W=5m in a comment is not a value
.subckt mcell m1 xm1 mn2_0 W=2M
Xmn2_0 m1 xm1 mn2_0 m1 sky130_fd_pr__nfet_01v8 W=1Meg L=1m
xm1 m1 1m mcell
R1 m1 xm1 1m
C1 m1 0 0.75M
V1 m1 0 PULSE(0 1.8 0 1n 1n 5m 10m) ; 3m
+ AC 1.5M
.param x={1m*2} y={mn2_0*3} z=1meg
.model nm nmos level=1 vto=0.5m
.ends mcell
.control
tran 1n 2m
plot v(m1)
.endc
