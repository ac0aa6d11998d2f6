* ==============================================================================
* dark.sp  Dark row: the output at the read and its drift
* ==============================================================================
* A dark pixel is read in the first row after the array's reset. The diffusion
* leaks from the reset sample to the read, so the dark output grows with that
* interval and with temperature. The figure is the differential output at the
* read, as a magnitude, which is what the next stage converts; the drift is its
* slope over the microsecond after the read.
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=0

* supplies and bias current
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

.control
set num_threads=1
save outp outn
tran 2n 7.6u
let vod = v(outp) - v(outn)
let t_late = t_read + 1u
meas tran out_held find vod at=$&t_held
meas tran out_read find vod at=$&t_read
meas tran out_late find vod at=$&t_late
let dark_mv = 1000*abs(out_read)
let signal_mv = 1000*(out_read - out_held)
let drift_mv_per_us = 1000*(out_late - out_read)/1
echo "dark_mv = $&dark_mv"
echo "signal_mv = $&signal_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
