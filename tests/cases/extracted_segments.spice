* segments, extracted by Magic
.subckt segments A B C D DR G S VSS
X0 S G DR VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 D C VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
X2 B A VSS sky130_fd_pr__res_xhigh_po_0p35 l=180
Cw0 A VSS 6.2464e-16
Cw1 B VSS 6.2464e-16
Cw2 C VSS 6.225e-16
Cw3 D VSS 6.225e-16
Cw4 DR G 3.352e-17
Cw5 DR S 1.6718e-16
Cw6 DR VSS 1.3237e-16
Cw7 G S 3.352e-17
Cw8 G VSS 3.275e-16
Cw9 S VSS 1.3237e-16
.ends segments
