* ==============================================================================
* lag.sp  Full-scale row followed by a dark row
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=1 fill_next=0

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

* The dark row after a bright one is compared with a dark row after a dark one,
* so the offset drops out and what is left is the lag, referred to the column.
.control
set num_threads=1
tran 2n 20.5u
let vod = v(outp) - v(outn)
let t_read_next = t_read + 10u
meas tran out_bright find vod at=$&t_read
meas tran out_dark   find vod at=$&t_read_next
* the next run opens a new plot, so the values are kept as strings
set out_bright_value = "$&out_bright"
set out_dark_value = "$&out_dark"
alterparam fill=0
reset
tran 2n 20.5u
let vod = v(outp) - v(outn)
let t_read_next = t_read + 10u
meas tran out_dark_reference find vod at=$&t_read_next
let lag = 1000*abs($out_dark_value - out_dark_reference)/4
let bright = 1000*$out_bright_value/4
echo "lag_mv = $&lag"
echo "bright_mv = $&bright"
.endc
.end
