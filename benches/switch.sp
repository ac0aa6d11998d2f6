levra switch: on-resistance over the signal range and AZ charge injection
* ==============================================================================
* switch.sp  CDS switch on-resistance and AZ charge injection
* ==============================================================================
.include cells/levra_tgate.sp
.include cells/levra_driver.sp
.include cells/levra_cds.sp

.param vdd=1.8 vrst=3.3

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
* A 3-sigma threshold shift is applied as lost gate drive on both devices. Each
* sigma is the kit's lvt matching constant over sqrt(W L) with the sizes of
* levra_tgate, so these four values must follow the cell.
.param n_width=2 n_length=0.5 p_width=4 p_length=1
.param sigma_n={sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt/sqrt(n_width*n_length)}
.param sigma_p={sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt/sqrt(p_width*p_length)}
.param test_current=100n

vdd     vdd     0 {vdd}
ven     en      0 {vdd-3*sigma_n}
venb    enb     0 {3*sigma_p}
vnode   a       0 0.8
itest   0       b {test_current}
xswitch a b en enb vdd 0 levra_tgate

* ------------------------------------------------------------------------------
* AZ charge injection
* ------------------------------------------------------------------------------
* Both Cf terminals on each side sit at 0.8 V through 1 kOhm, so all the charge
* that the opening switch leaves on INN flows out through vhold_inn.
vaz      az_source    0 pulse({vdd} 0 200n 5n 5n 1u 2u)
raz      az_source    az       1k
vtest    test_source  0 0
rtest    test_source  test_en  1k
vcol     col_source   0 0.8
rcol     col_source   col      1k
vtestp   testp_source 0 0.8
rtestp   testp_source testp    1k
vtestn   testn_source 0 0.8
rtestn   testn_source testn    1k
vvocm    vocm_source  0 0.8
rvocm    vocm_source  vocm     1k

vhold_inn  hold_inn  0 0.8
rhold_inn  hold_inn  inn  1k
vhold_outp hold_outp 0 0.8
rhold_outp hold_outp outp 1k
vhold_inp  hold_inp  0 0.8
rhold_inp  hold_inp  inp  1k
vhold_outn hold_outn 0 0.8
rhold_outn hold_outn outn 1k

xcds col testp testn test_en az vocm inp inn outp outn vdd 0 levra_cds

.control
set num_threads=1
save v(a) v(b) i(vhold_inn)

* resistance sweep
dc vnode 0.3 1.3 0.01
let ron = (v(b) - v(a)) / @itest[dc]
let ron_max_kohm = vecmax(ron) / 1000
let ron_min_kohm = vecmin(ron) / 1000
let at_worst = ron >= vecmax(ron)
let ron_worst_v = vecmax(at_worst * v(a))
let sigma_n_mv = (@vdd[dc] - @ven[dc]) / 3 * 1000
let sigma_p_mv = @venb[dc] / 3 * 1000
echo "sigma_n_mv = $&sigma_n_mv"
echo "sigma_p_mv = $&sigma_p_mv"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ron_worst_v = $&ron_worst_v"

* injection
tran 0.2n 400n
meas tran q_inn integ i(vhold_inn) from=100n to=400n > injection.meas
let injection_fc = q_inn * 1e15
echo "injection_fc = $&injection_fc"
.endc
.end
