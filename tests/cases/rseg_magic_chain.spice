* rseg_chain, extracted by Magic
.subckt rseg_chain a b
X0 net_0_4_92 net_2_n2_16 untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
X1 b net_2_n2_16 untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
X2 net_0_4_92 a untied_substrate sky130_fd_pr__res_xhigh_po_0p35 l=5
Cw0 a net_0_4_92 1.79e-18
Cw1 a net_2_n2_16 6.382e-17
Cw2 a untied_substrate 3.5426e-16
Cw3 b net_0_4_92 6.382e-17
Cw4 b net_2_n2_16 1.79e-18
Cw5 b untied_substrate 3.5426e-16
Cw6 net_0_4_92 net_2_n2_16 1.79e-18
Cw7 net_0_4_92 untied_substrate 7.7836e-16
Cw8 net_2_n2_16 untied_substrate 7.7836e-16
Rsubstrate untied_substrate 0 1m
.ends rseg_chain
