* ==============================================================================
* ota_servo.sp  OTA with its bias, loads and output servo
* ==============================================================================
* The OTA's own configuration lists levra_ota alone, so the fixture brings the
* bias generator and the switch driver itself. Where they are listed, these
* copies are dropped.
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

* bias wiring
cw_vbp  vbp  0 20f
cw_vbpc vbpc 0 20f
cw_vbn  vbn  0 20f
cw_vbnc vbnc 0 20f

* common-mode reference and auto-zero, gain phase
vvocm  vocm_src 0 {vocm}
rvocm  vocm_src vocm 1k
vaz    az_src   0 0
raz    az_src   az   1k

* ------------------------------------------------------------------------------
* Input drive and output servo
* ------------------------------------------------------------------------------
* The servo holds the differential output at vtarget through a 1e9 s time
* constant, so it is closed at DC and open at the 0.1 Hz read point. The gain is
* read as output over input at the OTA pins, so what the servo still adds there
* drops out.
vcm     cm       0 {vocm}
vtarget target   0 0
bservo  error    0 v={servo_gain}*(v(target) - v(outp) + v(outn))
rservo  error    servo 1g
cservo  servo    0 1

vacp    drive_p  cm dc 0 ac 0.5
vacn    drive_n  cm dc 0 ac 0.5 180
einp    inp_src  drive_p servo 0  0.5
einn    inn_src  drive_n servo 0 -0.5
rdrivep inp_src  inp 1
rdriven inn_src  inn 1

* Auto-zero feedback, open in the gain phase. Only the DC point is taken in AZ,
* where no current flows through the switches, so plain resistors stand in.
rfbp    outn     inp 1e15
rfbn    outp     inn 1e15
