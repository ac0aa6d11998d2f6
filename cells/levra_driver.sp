* ==============================================================================
* levra_driver.sp  CDS switch driver, true and complement
* ==============================================================================
.subckt levra_driver IN OUT OUTB VDD VSS

* complement
xmn1 OUTB IN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1 OUTB IN   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* true
xmn2 OUT  OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 OUT  OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cw_outb OUTB VSS 3f
cw_out  OUT  VSS 3f
.ends levra_driver
