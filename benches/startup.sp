* ==============================================================================
* startup.sp  Power-up and the first three rows
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=1 fill_next=1 fill_third=1
.param prephase=0 trow=1u ramp=1

* supplies and bias current, ramped from zero until the first row
vsupply vdd   0 pwl(0 0 {trow} {vdd})
vpixel  vdd_pix 0 pwl(0 0 {trow} {vdd})
iibias  vdd   ibias pwl(0 0 {trow} {ibias})
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester pins idle at VOCM
vtestp  testp_src 0 pwl(0 0 {trow} {vocm})
vtestn  testn_src 0 pwl(0 0 {trow} {vocm})
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

* ------------------------------------------------------------------------------
* Three full-scale rows from power-up
* ------------------------------------------------------------------------------
* Row n starts at 1 us + (n - 1) x 10 us. Each gain is the output step over the
* column step between the end of the reset sample and the read. The common-mode
* error is taken at the end of each AZ phase and again just before the read.
.control
set num_threads=1

* power-up and three rows
save v(outp) v(outn) v(vocm) v(col)
tran 2n 31u
let vod = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn))/2 - v(vocm)

* row 1
let t_held_1 = t_held
let t_read_1 = t_read
let t_az_1   = t_az_end - 50n
meas tran col_held_1  find v(col)    at=$&t_held_1
meas tran col_read_1  find v(col)    at=$&t_read_1
meas tran out_held_1  find vod       at=$&t_held_1
meas tran out_read_1  find vod       at=$&t_read_1
meas tran az_error_1  find cm_error  at=$&t_az_1
meas tran rd_error_1  find cm_error  at=$&t_read_1

* row 2
let t_held_2 = t_held + 10u
let t_read_2 = t_read + 10u
let t_az_2   = t_az_end - 50n + 10u
meas tran col_held_2  find v(col)    at=$&t_held_2
meas tran col_read_2  find v(col)    at=$&t_read_2
meas tran out_held_2  find vod       at=$&t_held_2
meas tran out_read_2  find vod       at=$&t_read_2
meas tran az_error_2  find cm_error  at=$&t_az_2
meas tran rd_error_2  find cm_error  at=$&t_read_2

* row 3
let t_held_3 = t_held + 20u
let t_read_3 = t_read + 20u
let t_az_3   = t_az_end - 50n + 20u
meas tran col_held_3  find v(col)    at=$&t_held_3
meas tran col_read_3  find v(col)    at=$&t_read_3
meas tran out_held_3  find vod       at=$&t_held_3
meas tran out_read_3  find vod       at=$&t_read_3
meas tran az_error_3  find cm_error  at=$&t_az_3
meas tran rd_error_3  find cm_error  at=$&t_read_3

let gain_1 = (out_read_1 - out_held_1)/(col_held_1 - col_read_1)
let gain_2 = (out_read_2 - out_held_2)/(col_held_2 - col_read_2)
let gain_3 = (out_read_3 - out_held_3)/(col_held_3 - col_read_3)
let swing_1 = 1000*(col_held_1 - col_read_1)
let swing_2 = 1000*(col_held_2 - col_read_2)
let swing_3 = 1000*(col_held_3 - col_read_3)
let az_1 = 1000*az_error_1
let az_2 = 1000*az_error_2
let az_3 = 1000*az_error_3
let read_1 = 1000*rd_error_1
let read_2 = 1000*rd_error_2
let read_3 = 1000*rd_error_3
echo "gain_row1 = $&gain_1"
echo "gain_row2 = $&gain_2"
echo "gain_row3 = $&gain_3"
echo "col_swing_row1_mv = $&swing_1"
echo "col_swing_row2_mv = $&swing_2"
echo "col_swing_row3_mv = $&swing_3"
echo "cm_az_row1_mv = $&az_1"
echo "cm_az_row2_mv = $&az_2"
echo "cm_az_row3_mv = $&az_3"
echo "cm_read_row1_mv = $&read_1"
echo "cm_read_row2_mv = $&read_2"
echo "cm_read_row3_mv = $&read_3"

* settling of the common mode
* The bench's post script reads the common-mode error from startup_cm.txt and
* prints settle_us, from the end of the ramp until the error last comes back
* within 30 mV in the first row, or 0 if it never leaves. The largest step is
* 2 ns, which bounds its error. A common mode still outside at the end of the
* row has no settling time and fails the run. Later rows are judged by their
* sampled errors above, because every AZ edge carries a switching transient of
* a few nanoseconds.
wrdata startup_cm.txt cm_error
.endc
.end
