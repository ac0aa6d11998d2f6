* ==============================================================================
* ota_ac.sp  OTA open-loop DC gain with the detector in place
* ==============================================================================
* The OTA's own configuration lists levra_ota alone, so the deck brings the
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
xbias  ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc levra_bias
xdrv   az az_ota azb_ota vdd 0 levra_driver
xota   inp inn outp outn vocm vcms vcms az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota

* The detector's xhigh_po model can settle on a false operating point with its
* leg nodes at kilovolts, which leaves the amplifier dead for the whole run. A
* starting guess at VOCM on the outputs and the sensed node keeps it away.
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

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Node voltages only, because an extracted OTA has no device probes. The
* operating point of the pair and the tails is printed by the ota_op deck.
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vocm) v(vcms) v(vdd)

* balanced output
op
let input_offset_uv = 1e6*(v(inp) - v(inn))
let output_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
let vcms_v = v(vcms)
echo "input_offset_uv = $&input_offset_uv"
echo "output_cm_mv = $&output_cm_mv"
echo "vcms_v = $&vcms_v"

ac dec 10 0.1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
meas ac gbw_hz when gain_db=0
let gbw_mhz = gbw_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"

* each output 0.5 V above and below VOCM
* Each analysis opens a new plot, so the values are kept as strings.
alter vtarget dc=1
op
let vod_plus = v(outp) - v(outn)
set vod_plus_value = "$&vod_plus"
ac lin 1 0.1 0.1
let gain_plus = db((v(outp) - v(outn))/(v(inp) - v(inn)))
set gain_plus_value = "$&gain_plus"

alter vtarget dc=-1
op
let vod_minus = v(outp) - v(outn)
set vod_minus_value = "$&vod_minus"
ac lin 1 0.1 0.1
let gain_minus = db((v(outp) - v(outn))/(v(inp) - v(inn)))
set gain_minus_value = "$&gain_minus"

let gain_ends_db = ($gain_plus_value + $gain_minus_value - abs($gain_plus_value - $gain_minus_value))/2
echo "vod_plus = $vod_plus_value"
echo "vod_minus = $vod_minus_value"
echo "gain_plus_db = $gain_plus_value"
echo "gain_minus_db = $gain_minus_value"
echo "gain_ends_db = $&gain_ends_db"

* auto-zero phase, unity feedback
let supply = v(vdd)
alter vaz dc=$&supply
alter rdrivep=1e15
alter rdriven=1e15
alter rfbp=1
alter rfbn=1
op
let az_output_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
echo "az_output_cm_mv = $&az_output_cm_mv"
.endc
.end
