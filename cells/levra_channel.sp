* ==============================================================================
* levra_channel.sp  Column readout channel, top level
* ==============================================================================
.subckt levra_channel COL TESTP TESTN TEST_EN AZ VOCM VREF IBIAS OUTP OUTN VDD VSS

* bias and column load
xbias   IBIAS VDD VSS vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xcolsrc COL vbcol vbcolc vclamp AZ VDD VSS           levra_colsrc

* CDS network and amplifier
* Cs_ref samples VREF, not VOCM. Its signal charge on a shared VOCM closed a
* loop through the common-mode feedback that oscillated.
xcds    COL TESTP TESTN TEST_EN AZ VREF inp inn OUTP OUTN VDD VSS levra_cds
xdrv    AZ az_ota azb_ota VDD VSS                    levra_azdrv
xota    inp inn OUTP OUTN vocm_filtered vcms vcms az_ota azb_ota vbp vbpc vbn vbnc VDD VSS levra_ota

* common-mode reference
xvocm   VOCM vocm_filtered VSS                       levra_vocm_filter

* test enable pull-down
* A sink of about 65 nA from the column source's gate, so an open pin selects
* the pixel and a tester driving it high sees no more than that.
xten    TEST_EN vbcol VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias wiring to the amplifier
cw_vbp    vbp    VSS 20f
cw_vbpc   vbpc   VSS 20f
cw_vbn    vbn    VSS 20f
cw_vbnc   vbnc   VSS 20f
cw_vbcol  vbcol  VSS 10f
cw_vbcolc vbcolc VSS 10f
.ends levra_channel
