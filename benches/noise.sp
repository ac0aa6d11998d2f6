* ==============================================================================
* noise.sp  Column-referred noise estimate in the gain phase
* ==============================================================================
* The blocks are wired as in levra_channel, so that the amplifier inputs can be
* reached for their DC point.
.include cells/levra_cds.sp
.include benches/photodiode.sp
* for the interval from the reset sample to the read; its clocks drive nothing
* here
.include benches/row_timing.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8
.param cs=1p cf=0.25p cin=0.3p fcds=23k

* supplies and bias current
vsupply vdd   0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* pixel, selected and dark
* In a row the diffusion floats from RST's fall through both samples, so the
* reset device is off for the operating point and the noise analysis, and the
* diffusion is held for its DC point only: a noiseless inductor of 1 GH to a
* source at the level that the released diffusion reaches, 140 TOhm at the
* double-sampling corner, where the diffusion's own few femtofarads are about a
* gigaohm (1 TH gives the same figure). The transient, run first, holds RST
* high until 0.5 us and then releases the diffusion, which leaks as it does in
* a row, with the hold's branch open (1 nH and 1e15 Ohm, at most 0.15 fA
* against the leakage's 2 pA). The control section then turns RST off and
* closes the hold for the operating point.
vsel  sel_dc 0 {vrst}
vrst  rst_dc 0 pwl(0 {vrst} 0.5u {vrst} 0.505u 0)
vtx   tx_dc  0 0
xpd   pd 0 levra_photodiode
xpix  pd tx_dc rst_dc sel_dc col vdd_pix 0 levra_pixel
* the hold reaches the diffusion inside the pixel by its flattened name
lhold xpix.fd hold_l   1n
rhold hold_l  hold_src 1e15 noisy=0
vhold hold_src 0 {vdd}

* replica of the diffusion's two junctions, at the diffusion's and the
* photodiode's levels, with the sizes of the diffusion side of levra_pixel's
* transfer and reset devices; its current is the diffusion's leakage
bfdrep  fdrep  0 v=v(xpix.fd)
vleak   fdrep  fdleak 0
bpdrep  pdrep  0 v=v(pd)
xtxrep  fdleak 0 pdrep 0 sky130_fd_pr__nfet_01v8      w=0.42 l=0.25 ad=0.122 as=0     pd=1.42 ps=0
xrstrep vdd_pix 0 fdleak 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_col col 0 2p

* channel blocks in the gain phase, pixel mode
xbias   ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xcolsrc col vbcol vbcolc vclamp 0 vdd 0 levra_colsrc
xcds    col testp testn 0 0 vref inp inn outp outn vdd 0 levra_cds
xdrv    0 az_ota azb_ota vdd 0 levra_azdrv
xota    inp inn outp outn vocm_filtered vcms vcms az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota
xvocm   vocm vocm_filtered 0 levra_vocm_filter

* starting guess for the operating point
* It holds only the first gmin step, so it does not keep the detector off the
* false operating points of the kit's xhigh_po model (Design failures, entry
* 41). The channel fixture's hold cannot be used here, because the noise
* analysis needs the gain phase's operating point with nothing tied.
.nodeset v(outp)=0.8 v(outn)=0.8 v(vcms)=0.8
cload_p outp 0 1p
cload_n outn 0 1p

* DC point of the floating amplifier inputs
* 10 GOhm across each Cf is open above 100 Hz and is made noiseless, so that it
* only sets the operating point.
rdc_sig inn outp 10g noisy=0
rdc_ref inp outn 10g noisy=0

* references
vvocm  vocm  0 {vocm} ac 1
vvref  vref  0 {vocm}
vtestp testp 0 {vocm}
vtestn testn 0 {vocm}

* temperature probe for kT/C
btemp  temp_probe 0 v=temper
rtemp  temp_probe 0 1meg

* ------------------------------------------------------------------------------
* Estimate
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clocked channel is estimated.
* The gain-phase output noise from .noise, integrated from the double-sampling
* corner, counts twice because the reset and signal samples each carry it, and
* is referred to the column by the gain of 4. The kT/C charge that each amplifier
* input keeps when AZ opens is referred to the column through Cs. These two make
* the specification's estimate, column_noise_uv. The diffusion floats in the
* .noise run as it does between the samples, so the follower's gate is not held
* at AC ground. The thick-oxide devices' output noise is printed because the kit
* can make a fully-on one negative at some corners, which would make the
* estimate read low.
*
* The diffusion leaks from the reset sample to the read, and the shot noise of
* that charge is not removed by the double sampling. Its electrons are
* I t / q, with I the replica's current at the held level and t the row
* timing's interval, and its noise at the column is sqrt(q I t) times the
* column's volts per coulomb at the diffusion. That gain is the column's slope
* while the released diffusion leaks, from 3.5 us after the release, when the
* column's own settling has died, over the replica's current; a replica that
* reads low makes the gain, and so the term, high, not low. The estimate with
* this term added is printed as column_noise_leak_uv.
.control
set num_threads=1

* the released diffusion, with the hold open
tran 2n 8u
meas tran col_early find v(col) at=4u
meas tran col_late  find v(col) at=8u
meas tran fd_level  find v(xpix.fd) at=4u
let col_rate = abs(col_late - col_early)/4u
set col_rate_value = "$&col_rate"
set fd_value = "$&fd_level"

* reset off and the diffusion held at the released level, for the DC point only
alter @vrst[pwl] = [ 0 0 1 0 ]
alter lhold = 1e9
alter rhold = 1
alter vhold dc = $fd_value
op
let kelvin = v(temp_probe) + 273.15
set kelvin_value = "$&kelvin"
let leak_a = abs(i(vleak))
set leak_value = "$&leak_a"
let rst_gate = v(rst_dc)
set rst_value = "$&rst_gate"
noise v(outp,outn) vvocm dec 20 23k 1g 1
wrdata noise_spectrum.txt noise1.onoise_spectrum
setplot noise2
let select_uv = 1e6*onoise_total.m.xpix.xsel.msky130_fd_pr__nfet_g5v0d10v5
let reset_uv = 1e6*onoise_total.m.xpix.xrst.msky130_fd_pr__nfet_g5v0d10v5
let gain_phase_uv = 1e6*onoise_total/4
* shares of the gain phase's output noise power: the column source's reference
* diode, its three sinks and the pixel's follower
let reference_pct = 100*(onoise_total.m.xbias.xcol.msky130_fd_pr__nfet_01v8/onoise_total)^2
let sinks_pct = 100*(onoise_total.m.xcolsrc.xsink1.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcolsrc.xsink2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xcolsrc.xsink3.msky130_fd_pr__nfet_01v8^2)/onoise_total^2
let follower_pct = 100*(onoise_total.m.xpix.xsf.msky130_fd_pr__nfet_01v8_lvt/onoise_total)^2

let col_rate = $col_rate_value
let kelvin = $kelvin_value
let leak_a = $leak_value
let cs = 1e-12
let cf = 0.25e-12
let cin = 0.3e-12
let q = 1.602177e-19
let ktc_uv = 1e6*sqrt(2*1.380649e-23*kelvin*(cs + cf + cin))/cs
let leak_electrons = leak_a*t_leak/q
let column_per_coulomb = col_rate/leak_a
let leak_uv = 1e6*sqrt(q*leak_a*t_leak)*column_per_coulomb
let column_noise_uv = sqrt(2*gain_phase_uv^2 + ktc_uv^2)
let column_noise_leak_uv = sqrt(column_noise_uv^2 + leak_uv^2)
echo "fd_held_v = $fd_value"
echo "rst_gate_v = $rst_value"
echo "gain_phase_uv = $&gain_phase_uv"
echo "ktc_uv = $&ktc_uv"
let leak_fa = 1e15*leak_a
echo "leak_fa = $&leak_fa"
echo "leak_electrons = $&leak_electrons"
echo "leak_uv = $&leak_uv"
echo "select_out_uv = $&select_uv"
echo "reset_out_uv = $&reset_uv"
echo "reference_share_pct = $&reference_pct"
echo "sinks_share_pct = $&sinks_pct"
echo "follower_share_pct = $&follower_pct"
echo "column_noise_uv = $&column_noise_uv"
echo "column_noise_leak_uv = $&column_noise_leak_uv"
.endc
.end
