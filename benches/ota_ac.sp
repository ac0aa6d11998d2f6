* ==============================================================================
* ota_ac.sp  OTA open-loop DC gain with the detector in place
* ==============================================================================
.include benches/ota_servo.sp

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
wrdata ota_gain.txt gain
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
