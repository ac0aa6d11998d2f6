* ==============================================================================
* output_cm.sp  Output common mode over the differential swing
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 test_en={vdd} ibias=1u
.param tstep={trow+3.5u} dtest=0.125

* supplies and bias current
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester ramp: output 0 to +1 V, down to -1 V, back to 0
vtestp  testp_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+2u} {vocm-dtest} {tstep+5u} {vocm+dtest} {tstep+6.3u} {vocm})
vtestn  testn_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+2u} {vocm+dtest} {tstep+5u} {vocm-dtest} {tstep+6.3u} {vocm})
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

.tran 2n {trow+10u}
.meas tran cm_high   max par('v(outp)/2+v(outn)/2-v(vocm)') from={trow+theld} to={trow+tread}
.meas tran cm_low    min par('v(outp)/2+v(outn)/2-v(vocm)') from={trow+theld} to={trow+tread}
.meas tran out_max   max par('v(outp)-v(outn)') from={trow+theld} to={trow+tread}
.meas tran out_min   min par('v(outp)-v(outn)') from={trow+theld} to={trow+tread}
.meas tran vocm_error_mv param='1000*max(abs(cm_high),abs(cm_low))'

* curve for the datasheet
* In batch mode ngspice runs the analysis again after the control block, and the
* rerun fails the param measure, so the block ends with quit.
.control
set num_threads=1
run
wrdata output_cm.txt v(outp,outn) (v(outp)+v(outn))/2-v(vocm)
quit
.endc
.end
