* ==============================================================================
* cds_gain.sp  CDS gain from the test inputs over a 1 V output step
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

* tester: -250 mV differential step, common mode held
vtestp  testp_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+tedge} {vocm-dtest})
vtestn  testn_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+tedge} {vocm+dtest})
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

.tran 2n {trow+10u}
.meas tran out_held  find par('v(outp)-v(outn)')   at={trow+theld}
.meas tran out_read  find par('v(outp)-v(outn)')   at={trow+tread}
.meas tran in_held   find par('v(testp)-v(testn)') at={trow+theld}
.meas tran in_read   find par('v(testp)-v(testn)') at={trow+tread}
.meas tran gain      param='(out_read-out_held)/(in_held-in_read)'
.meas tran swing     param='out_read-out_held'
.end
