* ==============================================================================
* power.sp  Channel supply power over one row
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=1

* supplies and bias current
* The bias current is drawn from the channel's own supply, so it counts. The
* column current flows from the pixel supply, and counts as well.
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester pins idle at VOCM
vtestp  testp_src 0 {vocm}
vtestn  testn_src 0 {vocm}
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

.tran 2n {trow+10u}
.meas tran supply_current avg i(vsupply) from={trow} to={trow+10u}
.meas tran pixel_current  avg i(vpixel)  from={trow} to={trow+10u}
.meas tran channel_uw     param='-1e6*supply_current*vdd'
.meas tran column_uw      param='-1e6*pixel_current*vdd'
.meas tran power_uw       param='channel_uw+column_uw'
.end
