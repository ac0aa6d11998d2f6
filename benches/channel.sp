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
* the reset sample and the read. The second run is the review's 10 % signal, and
* the third a full-scale row with TEST_EN left open.
.control
set num_threads=1
tran 2n 10.5u
let vod = v(outp) - v(outn)
meas tran col_held find v(col)       at=$&t_held
meas tran col_read find v(col)       at=$&t_read
meas tran out_held find vod at=$&t_held
meas tran out_read find vod at=$&t_read
meas tran supply_current avg i(vsupply) from=0.5u to=10.5u
let gain = (out_read - out_held)/(col_held - col_read)
let swing_mv = 1000*(col_held - col_read)
echo "gain = $&gain"
let supply_ua = -1e6*supply_current
echo "col_swing_mv = $&swing_mv"
echo "supply_ua = $&supply_ua"

alterparam fill=0.1
reset
tran 2n 10.5u
let vod = v(outp) - v(outn)
meas tran col_held_low find v(col)       at=$&t_held
meas tran col_read_low find v(col)       at=$&t_read
meas tran out_held_low find vod at=$&t_held
meas tran out_read_low find vod at=$&t_read
let gain_low = (out_read_low - out_held_low)/(col_held_low - col_read_low)
let swing_low_mv = 1000*(col_held_low - col_read_low)
echo "gain_low = $&gain_low"
echo "col_swing_low_mv = $&swing_low_mv"

alterparam fill=1
alterparam test_source=1e15
reset
tran 2n 10.5u
let vod = v(outp) - v(outn)
meas tran col_held_open find v(col) at=$&t_held
meas tran col_read_open find v(col) at=$&t_read
meas tran out_held_open find vod    at=$&t_held
meas tran out_read_open find vod    at=$&t_read
meas tran supply_open   avg i(vsupply) from=0.5u to=10.5u
meas tran test_en_open  max v(test_en) from=0.5u to=10.5u
let gain_test_open = (out_read_open - out_held_open)/(col_held_open - col_read_open)
let supply_test_open_ua = -1e6*supply_open
let test_en_open_mv = 1000*test_en_open
echo "gain_test_open = $&gain_test_open"
echo "supply_test_open_ua = $&supply_test_open_ua"
echo "test_en_open_mv = $&test_en_open_mv"
.endc
.end
