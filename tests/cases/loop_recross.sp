* vref loop re-crossing case, stand-in buffer of design review finding 26
* ss, -40 C, 1.62 V, I_U 62.1 nA, C_c 10 pF, R_z 850 kohm, 0.1 pF, +100 nA

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param win=200 lin=10 wp=4 lp=8 wu=4 lu=8 rz=850k cc=10p iu=62.1n

* ----------------------------------------------------------------------------
* Stand-in buffer with its inverting gate on its own port
* ----------------------------------------------------------------------------

.subckt standin vdd vss vr vref vns fb
xin1  n1   fb   tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin}
xin2  out1 vr   tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin}
xl1   n1   n1   vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xl2   out1 n1   vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xtail tail vns  vss  vss sky130_fd_pr__nfet_01v8 w={wu}  l={lu}
xo1   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xo2   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xo3   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xo4   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xo5   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xo6   vref out1 vdd  vdd sky130_fd_pr__pfet_01v8 w={wp}  l={lp}
xs1   vref vns  vss  vss sky130_fd_pr__nfet_01v8 w={wu}  l={lu}
xs2   vref vns  vss  vss sky130_fd_pr__nfet_01v8 w={wu}  l={lu}
xs3   vref vns  vss  vss sky130_fd_pr__nfet_01v8 w={wu}  l={lu}
rz    out1 cz   {rz}
cc    cz   vref {cc}
.ends standin

vdd vdd 0 1.62
vr  vr  0 0.72

* ----------------------------------------------------------------------------
* Voltage injection
* ----------------------------------------------------------------------------

iuv    0     vnsv  {iu}
xdv    vnsv  vnsv  0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
xv     vdd   0     vr vrefv vnsv fbv standin
cloadv vrefv 0     0.1p
iloadv vrefv 0     dc 100n
vinjv  fbv   vrefv dc 0 ac 1

* ----------------------------------------------------------------------------
* Current injection
* ----------------------------------------------------------------------------

iui    0     vnsi  {iu}
xdi    vnsi  vnsi  0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
xi     vdd   0     vr vrefi vnsi fbi standin
cloadi vrefi 0     0.1p
iloadi vrefi 0     dc 100n
vinji  fbi   vrefi dc 0
iinji  0     fbi   dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 100Meg
wrdata loop_recross.txt v(vrefv) v(fbv) i(vinji)
.endc

.end
