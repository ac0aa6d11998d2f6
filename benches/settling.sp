* ==============================================================================
* settling.sp  Settling of a 1 V output step to 0.1 %
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 test_en={vdd} ibias=1u
.param tstep={trow+3.5u} dtestp=0.125 dtestn=0.125

* supplies and bias current
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester step
vtestp  testp_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+tedge} {vocm-dtestp})
vtestn  testn_src 0 pwl(0 {vocm} {tstep} {vocm} {tstep+tedge} {vocm+dtestn})
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

.control
set num_threads=1
* differential step, then all of it on TESTP with TESTN held at VOCM
tran 2n 10.5u
wrdata settle_diff.txt v(outp,outn)
alterparam dtestp=0.25
alterparam dtestn=0
reset
tran 2n 10.5u
wrdata settle_single.txt v(outp,outn)
.endc
.end
