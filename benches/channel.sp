* ==============================================================================
* channel.sp  Whole channel from a pixel over one row
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=1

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

* The gain is the output step over the column step, both taken between the end of
* the reset sample and the read. The second run is the review's 10 % signal.
.control
set num_threads=1
tran 2n 10.5u
let vod = v(outp) - v(outn)
meas tran col_held find v(col)       at=3.9u
meas tran col_read find v(col)       at=10.3u
meas tran out_held find vod at=3.9u
meas tran out_read find vod at=10.3u
let gain = (out_read - out_held)/(col_held - col_read)
let swing_mv = 1000*(col_held - col_read)
echo "gain = $&gain"
echo "col_swing_mv = $&swing_mv"

alterparam fill=0.1
reset
tran 2n 10.5u
let vod = v(outp) - v(outn)
meas tran col_held_low find v(col)       at=3.9u
meas tran col_read_low find v(col)       at=10.3u
meas tran out_held_low find vod at=3.9u
meas tran out_read_low find vod at=10.3u
let gain_low = (out_read_low - out_held_low)/(col_held_low - col_read_low)
let swing_low_mv = 1000*(col_held_low - col_read_low)
echo "gain_low = $&gain_low"
echo "col_swing_low_mv = $&swing_low_mv"
.endc
.end
