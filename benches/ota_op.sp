* ==============================================================================
* ota_op.sp  OTA input pair and tails at their operating point
* ==============================================================================
.include cells/levra_bias.sp
.include cells/levra_driver.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8
.param servo_gain=1000

* supplies and bias current
vsupply vdd   0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* bias generator and amplifier
xbias  ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xdrv   az az_ota azb_ota vdd 0 levra_driver
xota   inp inn outp outn vocm vcms vcms az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota

* starting guess for the operating point
* It holds only the first gmin step, so it does not keep the detector off the
* false operating points of the kit's xhigh_po model (Design failures, entry
* 41). The channel fixture's hold cannot be used here, because the deck has no
* transient, and so no pre-phase in which the hold could open.
.nodeset v(outp)=0.8 v(outn)=0.8 v(vcms)=0.8
cload_p outp 0 1p
cload_n outn 0 1p

* common-mode reference and auto-zero, gain phase
vvocm  vocm_src 0 {vocm}
rvocm  vocm_src vocm 1k
vaz    az_src   0 0
raz    az_src   az   1k

* ------------------------------------------------------------------------------
* Input drive and output servo
* ------------------------------------------------------------------------------
* The servo holds the differential output at zero, as in the ota_ac deck, so
* the pair sits at the balanced point of the gain phase.
vcm     cm       0 {vocm}
bservo  servo    0 v={servo_gain}*(v(outn) - v(outp))
einp    inp_src  cm servo 0  0.5
einn    inn_src  cm servo 0 -0.5
rdrivep inp_src  inp 1
rdriven inn_src  inn 1

* auto-zero feedback, open in the gain phase
rfbp    outn     inp 1e15
rfbn    outp     inn 1e15

* ------------------------------------------------------------------------------
* Device probes
* ------------------------------------------------------------------------------
* The probes name schematic devices, so this deck runs with --schematic. The
* pair's gm and Cgg are of one unit of four a side.
.control
set num_threads=1
save v(outp) v(outn) v(vdd)
+ @m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[cgg]
+ @m.xota.xtail1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xetail1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xetail1.msky130_fd_pr__pfet_01v8[vdsat]

* gain phase, balanced output
op
let gm_us = 4e6*@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let cgg_ff = 4e15*@m.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let tail_margin_mv = 1000*(abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat]))
let ea_tail_margin_mv = 1000*(abs(@m.xota.xetail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xetail1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "gm_us = $&gm_us"
echo "cgg_ff = $&cgg_ff"
echo "tail_margin_mv = $&tail_margin_mv"
echo "ea_tail_margin_mv = $&ea_tail_margin_mv"

* auto-zero phase, unity feedback
let supply = v(vdd)
alter vaz dc=$&supply
alter rdrivep=1e15
alter rdriven=1e15
alter rfbp=1
alter rfbn=1
op
let tail_margin_az_mv = 1000*(abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail1.msky130_fd_pr__pfet_01v8[vdsat]))
let ea_tail_margin_az_mv = 1000*(abs(@m.xota.xetail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xetail1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "tail_margin_az_mv = $&tail_margin_az_mv"
echo "ea_tail_margin_az_mv = $&ea_tail_margin_az_mv"
.endc
.end
