* vref_res, extracted by Magic
.subckt vref_res vss r1top gout vref
X0 r1top__label1xt0 a_10_20# vss__label0xt0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X1 a_10_20# a_10_40# vss__label0xt1 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X2 a_10_40#__n1 a_10_60# vss__label0xt2 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X3 a_10_60# vss__label0xt3 vss__label0xt3 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X4 a_30_20# gout__label2xt0 vss__label0xt4 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=12
X5 a_30_40# a_30_20# vss__label0xt5 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=12
X6 vref__label3xt0 a_30_40# vss__label0xt6 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=12
X7 vss__label0xt7 vss__label0xt8 vss__label0xt7 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
X8 vss__label0xt9 vss__label0xt9 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10
Rw0 r1top r1top__label1xn0 2.51222
Rw1 r1top__label1xn0 r1top__label1xt0 97.1636
Rw2 a_10_40# a_10_40#__n1 4.2
Rw3 gout gout__label2xn0 3.1
Rw4 gout__label2xn0 gout__label2xt0 40.5
Rw5 vss vss__label0xn0 1.5
Rw6 vss__label0xn0 vss__label0xt7 12.2
Cw0 r1top__label1xn0 vss 1.2e-15
Cw1 gout__label2xt0 vss 0.9e-15
.ends vref_res
