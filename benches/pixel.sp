* ==============================================================================
* pixel.sp  Column level against floating diffusion, near dark
* ==============================================================================
.include benches/photodiode.sp

.param vdd=1.8 vrst=3.3 ibias=1u tedge=5n

* supplies and bias current
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* pixel, column line and column source
xpd     pd 0 levra_photodiode
xpix    pd tx rst sel col vdd_pix 0 levra_pixel
cw_col  col 0 2p
xbias   ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xcolsrc col vbcol vbcolc vclamp az vdd 0 levra_colsrc
cw_vbcol  vbcol  0 10f
cw_vbcolc vbcolc 0 10f

* row rail
vrowsel sel_src 0 pwl(0 0 0.2u 0 {0.2u+tedge} {vrst})
vrowrst rst_src 0 pwl(0 {vrst} 1.2u {vrst} {1.2u+tedge} 0)
vselhold sel_hold sel_src 0
rrowsel sel_hold sel 1k
rrowrst rst_src rst 1k

* auto-zero, high from the row start as in a row
vrowaz  az_row 0 pwl(0 0 0.2u 0 {0.2u+tedge} {vdd})
vazhold az_src az_row 0
rrowaz  az_src az 1k

* transfer gate held off
vrowtx  tx_src 0 0
rrowtx  tx_src tx 1k

* ------------------------------------------------------------------------------
* Reset level, then the transfer curve
* ------------------------------------------------------------------------------
* The reset level is taken from a row with real edges, so that it carries the
* RST feedthrough. The curve is a DC sweep of the RST rail, which leaves the
* reset device as a follower that sets the diffusion at a few picoamperes, with
* the drain of the pixel follower still on VDD.
.control
set num_threads=1
save v(col) v(xpix.fd) v(sel_src) v(vdd) v(xcolsrc.mid) @m.xcolsrc.xclamp.msky130_fd_pr__nfet_01v8[id] @m.xcolsrc.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcolsrc.xsink1.msky130_fd_pr__nfet_01v8[vdsat]

tran 1n 3u
meas tran fd_in_reset find v(xpix.fd) at=1.15u
meas tran fd_reset  find v(xpix.fd) at=2.9u
meas tran col_reset find v(col)     at=2.9u
meas tran rail      find v(sel_src) at=2.9u
meas tran supply    find v(vdd)     at=1.15u
let fd_hard_reset = 1000*(supply - fd_in_reset)
let feedthrough = 1000*(fd_in_reset - fd_reset)
set fd_hard_reset_value = "$&fd_hard_reset"
set feedthrough_value = "$&feedthrough"
set supply_value = "$&supply"
let fd_dark = fd_reset - 0.02
let fd_mid_high = fd_reset - 0.24
let fd_mid_low = fd_reset - 0.26
let fd_low = fd_reset - 0.5
set fd_reset_value = "$&fd_reset"
set col_reset_value = "$&col_reset"
set fd_dark_value = "$&fd_dark"
set fd_mid_high_value = "$&fd_mid_high"
set fd_mid_low_value = "$&fd_mid_low"
set fd_low_value = "$&fd_low"

* The sweep takes the sources' values at time zero, where SEL is still low. AZ
* is low there too, so this sweep sees the clamp off, as in the signal phase.
alter vselhold dc=$&rail
dc vrowrst 3.6 0.6 -2m
meas dc col_top      find v(col) when v(xpix.fd)=$fd_reset_value
meas dc col_dark     find v(col) when v(xpix.fd)=$fd_dark_value
meas dc col_mid_high find v(col) when v(xpix.fd)=$fd_mid_high_value
meas dc col_mid_low  find v(col) when v(xpix.fd)=$fd_mid_low_value
meas dc col_low      find v(col) when v(xpix.fd)=$fd_low_value

* column source at the bottom of the range
let cascode_margin = v(col) - v(xcolsrc.mid) - @m.xcolsrc.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin = v(xcolsrc.mid) - @m.xcolsrc.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
meas dc cascode_low find cascode_margin when v(xpix.fd)=$fd_low_value
meas dc sink_low    find sink_margin    when v(xpix.fd)=$fd_low_value

let slope_dark = (col_top - col_dark)/0.02
let slope_mid = (col_mid_high - col_mid_low)/0.02
let slope_ratio = slope_dark/slope_mid
let colsrc_margin_mv = 1000*cascode_low
let colsrc_sink_margin_mv = 1000*sink_low
let col_low_v = col_low

echo "col_reset_v = $col_reset_value"
echo "fd_reset_v = $fd_reset_value"
echo "fd_hard_reset_mv = $fd_hard_reset_value"
echo "feedthrough_mv = $feedthrough_value"
echo "slope_dark = $&slope_dark"
echo "slope_mid = $&slope_mid"
echo "slope_ratio = $&slope_ratio"
echo "col_low_v = $&col_low_v"
echo "colsrc_margin_mv = $&colsrc_margin_mv"
echo "colsrc_sink_margin_mv = $&colsrc_sink_margin_mv"

* ------------------------------------------------------------------------------
* Clamp against the reset level
* ------------------------------------------------------------------------------
* The same sweep with AZ high. The clamp counts as conducting once it carries 1 %
* of the column current, and the spare is the reset level's distance above that.
alter vazhold dc=$supply_value
dc vrowrst 3.6 0.6 -5m
let clamp_current = @m.xcolsrc.xclamp.msky130_fd_pr__nfet_01v8[id]
meas dc clamp_leak  find clamp_current when v(xpix.fd)=$fd_reset_value
meas dc col_start   find v(col) when clamp_current=30n cross=1
meas dc col_clamped find v(col) at=0.7
let clamp_spare = 1000*($col_reset_value - col_start)
let clamp_leak_na = 1e9*clamp_leak
echo "clamp_spare_mv = $&clamp_spare"
echo "clamp_leak_na = $&clamp_leak_na"
echo "col_clamped_v = $&col_clamped"
.endc
.end
