* clean.spice: names that contain m and values without milli
.subckt mcell m1 xm1 mn2_0 M1
Xmn2_0 m1 xm1 mn2_0 M1 sky130_fd_pr__nfet_01v8 W=1Meg L=2.5e-3
xm1 m1 mn2_0 m1 M1 mcell
Rm1 m1 xm1 1MEG
Cm2 m1 0 4.7p
Vmeas m1 mn2_0 0
.param width=0.001 len={1e-3*mn2_0}
.model mmodel nmos level=1 vto=0.5
.ends mcell
