* rseg_strap, extracted by Magic
.subckt rseg_strap a b
X0 net_0_4_92 net_0_4_92 untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
X1 b net_0_4_92 untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
X2 net_0_4_92 a untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
Cw0 a net_0_4_92 6.561e-17
Cw1 a untied_substrate 3.5426e-16
Cw2 b net_0_4_92 6.561e-17
Cw3 b untied_substrate 3.5426e-16
Cw4 net_0_4_92 untied_substrate 1.92715e-15
Rsubstrate untied_substrate 0 1m
.ends rseg_strap
