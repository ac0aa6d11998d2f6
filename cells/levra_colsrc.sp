* ==============================================================================
* levra_colsrc.sp  Column current source and anti-eclipse clamp
* ==============================================================================
.subckt levra_colsrc COL VBCOL VBCOLC VCLAMP AZ VDD VSS

* cascode
xcas   COL VBCOLC mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink, 1 uA per instance
xsink1 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Anti-eclipse clamp
* ------------------------------------------------------------------------------
* The clamp is a follower from VDD onto the column, enabled only while AZ is
* high, so a flooded pixel's reset sample is held up and the signal level is
* never clipped. It matches the diode that sets VCLAMP in the bias generator.
xclamp VDD  gate COL    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* enable
* A transmission gate, because VCLAMP runs from 1.1 to 1.5 V over the corners.
xazbp  azb  AZ   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xazbn  azb  AZ   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpassn gate AZ   VCLAMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpassp gate azb  VCLAMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff   gate azb  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wiring
cw_mid  mid  VSS 2f
cw_gate gate VSS 2f
.ends levra_colsrc
