* units check nfet_01v8 tt 27C
* ---------------------------------------------------------------------------
* units_tt.sp: nfet_01v8 unit check at tt
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vd d 0 1.8
vg g 0 0.5
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.control
set num_threads=1
op
print -i(vd)
alter vg 1.8
op
print -i(vd)
.endc
.end
