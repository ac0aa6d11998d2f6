* ==============================================================================
* ota_transfer.sp  OTA static transfer over the output swing
* ==============================================================================
.include benches/ota_servo.sp

* ------------------------------------------------------------------------------
* Servo runs
* ------------------------------------------------------------------------------
* Each line gives the differential output, the differential input that holds it
* and the output common-mode error, in volts. Echo prints six significant
* digits, which leaves the input well resolved even at the 1 V ends.
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vocm)

foreach level -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  alter vtarget dc=$level
  op
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let cm_error = (v(outp) + v(outn))/2 - v(vocm)
  echo "transfer $&vod $&vid $&cm_error"
end
.endc
.end
