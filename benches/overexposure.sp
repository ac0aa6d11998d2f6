* ==============================================================================
* overexposure.sp  Flooded pixel during the reset sample
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 ibias=1u fill=0
.param flood=5 charge_full=0.95f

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

* flood from RST falling to AZ falling
* flood counts full-scale charges, and charge_full is the photodiode model's.
iflood  pd 0 pwl(0 0
+ {trow+1.2u}       0
+ {trow+1.2u+tedge} {flood*charge_full/(taz_end-1.2u-tedge)}
+ {trow+taz_end-tedge} {flood*charge_full/(taz_end-1.2u-tedge)}
+ {trow+taz_end}       0)

* ------------------------------------------------------------------------------
* Output at the read, 5 to 100 times full scale
* ------------------------------------------------------------------------------
* Each run opens a new plot, so every result is kept as a string.
.control
set num_threads=1
save v(outp) v(outn) v(col)
set out_min_value = 1e3

foreach times 5 10 20 100
  alterparam flood=$times
  reset
  tran 2n 7.1u
  let vod = v(outp) - v(outn)
  let t_az = t_az_end - 50n
  meas tran col_az   find v(col) at=$&t_az
  meas tran out_read find vod    at=$&t_read
  if out_read < $out_min_value
    set out_min_value = "$&out_read"
  end
  echo "col_az_{$times}x_v = $&col_az"
  echo "out_{$times}x_v = $&out_read"
end

echo "out_min_v = $out_min_value"
.endc
.end
