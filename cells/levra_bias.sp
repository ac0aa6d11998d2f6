* ==============================================================================
* levra_bias.sp  Bias generator, wide-swing cascode gates
* ==============================================================================
.subckt levra_bias IBIAS VDD VSS VBP VBPC VBN VBNC VBCOL VBCOLC VCLAMP

* ------------------------------------------------------------------------------
* Input diode, column source gate
* ------------------------------------------------------------------------------
* The series poly keeps the pin's own capacitance off the column gate.
xrin    IBIAS  VBCOL  VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
xcol    VBCOL  VBCOL  VSS  VSS sky130_fd_pr__nfet_01v8 w=2     l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
cw_col  VBCOL  VSS    5f

* ------------------------------------------------------------------------------
* PMOS cascode gate, self-cascode stack at 0.5 uA
* ------------------------------------------------------------------------------
* The sink hangs on VBCOL alone, so every other branch starts from IBIAS
* and the generator has no zero-current state.
xpcs    VBPC   VBCOL  VSS  VSS sky130_fd_pr__nfet_01v8 w=1     l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58
xpct    pcx    VBPC   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42  l=3   ad=0.122 as=0.122 pd=1.42   ps=1.42
xpcd    VBPC   VBPC   pcx  VDD sky130_fd_pr__pfet_01v8 w=1.333 l=1   ad=0.387 as=0.387 pd=3.246  ps=3.246
cw_pc   VBPC   VSS    5f

* ------------------------------------------------------------------------------
* PMOS source gate, cascoded diode at 1 uA
* ------------------------------------------------------------------------------
* VBP is taken from the cascode drain, so the reference sits at the loads'
* Vds. It is half a unit, which sets every unit of the OTA near 1.8 uA at tt
* (a narrow reference does not scale exactly), and the scale error it leaves is
* shared by every PMOS source and, through the sink reference, by every sink.
xpsi    VBP    VBCOL  VSS  VSS sky130_fd_pr__nfet_01v8 w=2     l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xpsr    psx    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=4     l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xpsc    VBP    VBPC   psx  VDD sky130_fd_pr__pfet_01v8 w=2     l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
cw_ps   VBP    VSS    5f

* ------------------------------------------------------------------------------
* NMOS cascode gate, self-cascode stack at 0.67 uA
* ------------------------------------------------------------------------------
xncs1   ncs    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.667 l=2   ad=0.773 as=0.773 pd=5.914  ps=5.914
xncs2   VBNC   VBPC   ncs  VDD sky130_fd_pr__pfet_01v8 w=1.333 l=1   ad=0.387 as=0.387 pd=3.246  ps=3.246
xncd    VBNC   VBNC   ncx  VSS sky130_fd_pr__nfet_01v8 w=0.667 l=1   ad=0.193 as=0.193 pd=1.914  ps=1.914
xnct    ncx    VBNC   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42  l=3   ad=0.122 as=0.122 pd=1.42   ps=1.42
cw_nc   VBNC   VSS    5f

* ------------------------------------------------------------------------------
* NMOS sink gate, four units of each stack
* ------------------------------------------------------------------------------
* A threshold error in this branch moves all ten fixed sinks at once and reaches
* the output common mode at about 1.6 mV per mV, so every device of the branch
* is four unit copies. One device of four times the area at a unit's current
* mirrored with about 40 mV of systematic error, and a wider cascode with 2 mV.
xnss1   nss    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=8     l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
xnss2   nss    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=8     l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
xnss3   nss    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=8     l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
xnss4   nss    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=8     l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
xnssc1  VBN    VBPC   nss  VDD sky130_fd_pr__pfet_01v8 w=4     l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xnssc2  VBN    VBPC   nss  VDD sky130_fd_pr__pfet_01v8 w=4     l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xnssc3  VBN    VBPC   nss  VDD sky130_fd_pr__pfet_01v8 w=4     l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xnssc4  VBN    VBPC   nss  VDD sky130_fd_pr__pfet_01v8 w=4     l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xnsc1   VBN    VBNC   nsx  VSS sky130_fd_pr__nfet_01v8 w=2     l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsc2   VBN    VBNC   nsx  VSS sky130_fd_pr__nfet_01v8 w=2     l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsc3   VBN    VBNC   nsx  VSS sky130_fd_pr__nfet_01v8 w=2     l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsc4   VBN    VBNC   nsx  VSS sky130_fd_pr__nfet_01v8 w=2     l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xnsr1   nsx    VBN    VSS  VSS sky130_fd_pr__nfet_01v8 w=3     l=2   ad=0.87  as=0.87  pd=6.58   ps=6.58
xnsr2   nsx    VBN    VSS  VSS sky130_fd_pr__nfet_01v8 w=3     l=2   ad=0.87  as=0.87  pd=6.58   ps=6.58
xnsr3   nsx    VBN    VSS  VSS sky130_fd_pr__nfet_01v8 w=3     l=2   ad=0.87  as=0.87  pd=6.58   ps=6.58
xnsr4   nsx    VBN    VSS  VSS sky130_fd_pr__nfet_01v8 w=3     l=2   ad=0.87  as=0.87  pd=6.58   ps=6.58
cw_ns   VBN    VSS    5f

* ------------------------------------------------------------------------------
* Column cascode gate, self-cascode stack at 0.67 uA
* ------------------------------------------------------------------------------
xccs1   ccs    VBP    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.667 l=2   ad=0.773 as=0.773 pd=5.914  ps=5.914
xccs2   VBCOLC VBPC   ccs  VDD sky130_fd_pr__pfet_01v8 w=1.333 l=1   ad=0.387 as=0.387 pd=3.246  ps=3.246
xccd    VBCOLC VBCOLC ccx  VSS sky130_fd_pr__nfet_01v8 w=0.667 l=0.5 ad=0.193 as=0.193 pd=1.914  ps=1.914
xcct    ccx    VBCOLC VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42  l=3   ad=0.122 as=0.122 pd=1.42   ps=1.42
cw_cc   VBCOLC VSS    5f

* ------------------------------------------------------------------------------
* Clamp level, replica column at 1 uA
* ------------------------------------------------------------------------------
* The replica follower is a third of the pixel's at a third of the column
* current. Its gate sits a quarter of VDD below VDD, which stands for the reset
* feedthrough, the select device's drop and the spare. The feedthrough follows
* the row rail, which is not a pin of the channel but moves with VDD at the
* corners, and a ratio of poly units keeps the resistors' spread out of the level.

* divider, 2 of 8 units
xcdt1   VDD    crt    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdt2   crt    crg    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb1   crg    crb1   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb2   crb1   crb2   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb3   crb2   crb3   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb4   crb3   crb4   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb5   crb4   crb5   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40
xcdb6   crb5   VSS    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=40

* replica column, one sink unit and its cascode
xcrs    crs    VBCOL  VSS  VSS sky130_fd_pr__nfet_01v8     w=2     l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
xcrc    crx    VBCOLC crs  VSS sky130_fd_pr__nfet_01v8     w=1.333 l=0.5 ad=0.387 as=0.387 pd=3.246  ps=3.246
xcrf    VDD    crg    crx  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=0.5 ad=0.145 as=0.145 pd=1.58   ps=1.58

* copy of the clamp device, about 0.1 uA
xcdp    VCLAMP VBP    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42  l=8   ad=0.122 as=0.122 pd=1.42   ps=1.42
xcdd    VCLAMP VCLAMP crx  VSS sky130_fd_pr__nfet_01v8     w=2     l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58
cw_cl   VCLAMP VSS    5f

.ends levra_bias
