* ==============================================================================
* row_timing.sp  Row clocks from the sensor's timing generator
* ==============================================================================
* Every edge is 5 ns and every clock comes through 1 kOhm. The row repeats every
* 10 us from trow, so a bench runs as many rows as its transient is long.
*
* Times within a row, from trow:
*   SEL   0 to 10       row select
*   RST   0.2 to 1.2    diffusion reset
*   TX    0.3 to 1.0    photodiode emptied into the reset diffusion (shutter)
*   AZ    0.2 to 3.3    auto-zero; its fall is the reset sample
*   held  3.45          the benches' baseline, after AZ opens and before TX
*   TX    3.5 to 4.0    transfer; the well empties within nanoseconds
*   read  6.0           the output has settled (settling row, 2 us from the
*                       last step, the transfer gate's fall) and the next
*                       stage samples it
* The reset sample is as late, and the read as early, as settling allows,
* because the diffusion leaks from one to the other (2.7 us).

.param trow=0.5u tedge=5n rowtime=10u prephase=1
.param taz_end=3.3u tx_start=3.5u tx_length=0.5u tread=6.0u theld=3.45u
.csparam t_az_end={trow+taz_end}
.csparam t_az_next={trow+rowtime+0.2u}
.csparam t_az_next_end={trow+rowtime+taz_end}
.csparam t_held={trow+theld}
.csparam t_read={trow+tread}
.csparam t_leak={tread-taz_end}

* row select and reset, 3.3 V row rail
vrowsel sel_src 0   pulse(0 {vrst} {trow}      {tedge} {tedge} {rowtime-2*tedge} {rowtime})
vrowrst rst_row 0   pulse(0 {vrst} {trow+0.2u} {tedge} {tedge} {1.0u-tedge}      {rowtime})
rrowsel sel_src sel 1k
rrowrst rst_src rst 1k

* transfer gate, the shutter pulse in series with the transfer pulse
vrowtx  tx_read 0       pulse(0 {vdd} {trow+tx_start} {tedge} {tedge} {tx_length-tedge} {rowtime})
vrowsh  tx_row  tx_read pulse(0 {vdd} {trow+0.3u}     {tedge} {tedge} {0.7u-tedge} {rowtime})
rrowtx  tx_src  tx  1k

* auto-zero
vrowaz  az_row  0   pulse(0 {vdd}  {trow+0.2u} {tedge} {tedge} {taz_end-0.2u-tedge} {rowtime})
rrowaz  az_src  az  1k

* pre-phase
* The operating point is found with reset, transfer and auto-zero closed,
* because with them open the diffusion, the photodiode and the amplifier inputs
* have no DC path; the photodiode starts empty, as after the array's reset. All
* three open 0.1 us before the first row. A power-up bench sets prephase=0.
vprerst rst_src rst_row pwl(0 {prephase*vrst} {trow-0.1u} {prephase*vrst} {trow-0.1u+tedge} 0)
vpretx  tx_src  tx_row  pwl(0 {prephase*vdd}  {trow-0.1u} {prephase*vdd}  {trow-0.1u+tedge} 0)
vpreaz  az_src  az_row  pwl(0 {prephase*vdd}  {trow-0.1u} {prephase*vdd}  {trow-0.1u+tedge} 0)
