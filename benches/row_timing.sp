* ==============================================================================
* row_timing.sp  Row clocks from the sensor's timing generator
* ==============================================================================
* Every edge is 5 ns and every clock comes through 1 kOhm. The row repeats every
* 10 us from trow, so a bench runs as many rows as its transient is long.

.param trow=0.5u tedge=5n rowtime=10u prephase=1

* row select and reset, 3.3 V row rail
vrowsel sel_src 0   pulse(0 {vrst} {trow}      {tedge} {tedge} {rowtime-2*tedge} {rowtime})
vrowrst rst_row 0   pulse(0 {vrst} {trow+0.2u} {tedge} {tedge} {1.0u-tedge}      {rowtime})
rrowsel sel_src sel 1k
rrowrst rst_src rst 1k

* transfer gate
vrowtx  tx_src  0   pulse(0 {vdd}  {trow+3.5u} {tedge} {tedge} {1.0u-tedge}      {rowtime})
rrowtx  tx_src  tx  1k

* auto-zero
vrowaz  az_row  0   pulse(0 {vdd}  {trow+0.2u} {tedge} {tedge} {2.8u-tedge}      {rowtime})
rrowaz  az_src  az  1k

* pre-phase
* The operating point is found with reset and auto-zero closed, because with
* them open the diffusion and the amplifier inputs have no DC path. Both open
* 0.1 us before the first row. A power-up bench sets prephase=0.
vprerst rst_src rst_row pwl(0 {prephase*vrst} {trow-0.1u} {prephase*vrst} {trow-0.1u+tedge} 0)
vpreaz  az_src  az_row  pwl(0 {prephase*vdd}  {trow-0.1u} {prephase*vdd}  {trow-0.1u+tedge} 0)
