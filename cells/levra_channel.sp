* ==============================================================================
* levra_channel.sp  Column readout channel, top level
* ==============================================================================
.subckt levra_channel COL TESTP TESTN TEST_EN AZ VOCM IBIAS OUTP OUTN VDD VSS

* bias and column load
xbias   IBIAS VDD VSS vbp vbpc vbn vbnc vbcol vbcolc levra_bias
xcolsrc COL vbcol vbcolc VSS                         levra_colsrc

* CDS network and amplifier
xcds    COL TESTP TESTN TEST_EN AZ VOCM inp inn OUTP OUTN VDD VSS levra_cds
xdrv    AZ az_ota azb_ota VDD VSS                    levra_azdrv
xota    inp inn OUTP OUTN VOCM vcms vcms az_ota azb_ota vbp vbpc vbn vbnc VDD VSS levra_ota

* bias wiring to the amplifier
cw_vbp    vbp    VSS 20f
cw_vbpc   vbpc   VSS 20f
cw_vbn    vbn    VSS 20f
cw_vbnc   vbnc   VSS 20f
cw_vbcol  vbcol  VSS 10f
cw_vbcolc vbcolc VSS 10f
.ends levra_channel
