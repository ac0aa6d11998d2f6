* ==============================================================================
* levra_colsrc.sp  Column current source, NMOS cascode, 3 uA
* ==============================================================================
.subckt levra_colsrc COL VBCOL VBCOLC VSS

* cascode
xcas   COL VBCOLC mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink, 1 uA per instance
xsink1 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 mid VBCOL  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
cw_mid mid VSS 2f
.ends levra_colsrc
