* ==============================================================================
* offset.sp  Column-referred offset with no test step
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 test_en={vdd} ibias=1u

* supplies and bias current
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester holds both test pins at VOCM
vtestp  testp_src 0 {vocm}
vtestn  testn_src 0 {vocm}
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

* The figure is signed, since the row takes the sigma over the samples.
.tran 2n {trow+10u}
.meas tran out_read  find par('v(outp)-v(outn)') at={trow+tread}
.meas tran offset_mv param='1000*out_read/4'
.end
