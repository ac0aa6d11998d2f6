* ==============================================================================
* cds_caps.sp  CDS capacitances seen at the amplifier inputs
* ==============================================================================
.include cells/levra_cds.sp
.include cells/levra_tgate.sp
.include cells/levra_driver.sp
.include cells/levra_bias.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8

* supplies and bias current
vsupply vdd   0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* bias generator and amplifier
* The amplifier is biased as in the channel so that its input capacitance,
* which depends on the operating point of the pair, is counted in Cin.
xbias  ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xdrv   az az_ota azb_ota vdd 0 levra_driver
xota   inp inn outp outn vocm vcms vcms az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota

* starting guess for the operating point
* It holds only the first gmin step, so it does not keep the detector off the
* false operating points of the kit's xhigh_po model (Design failures, entry
* 41). The channel fixture's hold cannot be used here, because the deck has no
* transient, and so no pre-phase in which the hold could open.
.nodeset v(vcms)=0.8

* bias wiring
cw_vbp  vbp  0 20f
cw_vbpc vbpc 0 20f
cw_vbn  vbn  0 20f
cw_vbnc vbnc 0 20f

* CDS network, gain phase in test mode
xcds   col testp testn test_en az vocm inp inn outp outn vdd 0 levra_cds
vvocm  vocm    0 {vocm}
vaz    az      0 0
vten   test_en 0 {vdd}
vcol   col     0 {vocm}

* every pin of the network held at VOCM
vtestp testp 0 {vocm}
vtestn testn 0 {vocm}
voutp  outp  0 {vocm}
voutn  outn  0 {vocm}
vinn   inn   0 {vocm}
vinp   inp   0 {vocm}

* ------------------------------------------------------------------------------
* Capacitance runs
* ------------------------------------------------------------------------------
* One source at a time carries 1 V of AC, and the imaginary part of the current
* in the input source gives the capacitance. The 10 kHz probe lies three decades
* below the amplifier's unity-gain frequency and far below the poles of the
* switch resistances with these capacitors, so the figures are the settled
* charge per volt that the charge balance needs. Leakage of the open switches
* falls in the real part and drops out.
*
* The outputs are driven in antiphase for Cf. Driven alone, an output also moves
* the common mode, and the detector then couples about -1.8 fF into the input
* through the folding nodes (tt), which the gain phase never sees because the
* output common mode stays at VOCM. Coupling from the opposite output is
* counted in Cf, with its sign, since dOUTN = -dOUTP there.
.control
set num_threads=1
set numdgt=12
save i(vinn) i(vinp)

* signal side
alter @vtestp[acmag]=1
ac lin 1 10k 10k
let cs = imag(i(vinn))/(2*pi*real(frequency))
set bottom_run = $curplot
alter @vtestp[acmag]=0

alter @voutp[acmag]=1
alter @voutn[acmag]=1
alter @voutn[acphase]=180
ac lin 1 10k 10k
let cf = imag(i(vinn))/(2*pi*real(frequency))
set output_run = $curplot
alter @voutp[acmag]=0
alter @voutn[acmag]=0
alter @voutn[acphase]=0

alter @vinn[acmag]=1
ac lin 1 10k 10k
let cs_sig = {$bottom_run}.cs
let cf_sig = {$output_run}.cf
let cin_sig = -imag(i(vinn))/(2*pi*real(frequency)) - cs_sig - cf_sig
print cs_sig cf_sig cin_sig
alter @vinn[acmag]=0

* reference side
alter @vtestn[acmag]=1
ac lin 1 10k 10k
let cs = imag(i(vinp))/(2*pi*real(frequency))
set bottom_run = $curplot
alter @vtestn[acmag]=0

alter @voutn[acmag]=1
alter @voutp[acmag]=1
alter @voutp[acphase]=180
ac lin 1 10k 10k
let cf = imag(i(vinp))/(2*pi*real(frequency))
set output_run = $curplot
alter @voutn[acmag]=0
alter @voutp[acmag]=0
alter @voutp[acphase]=0

alter @vinp[acmag]=1
ac lin 1 10k 10k
let cs_ref = {$bottom_run}.cs
let cf_ref = {$output_run}.cf
let cin_ref = -imag(i(vinp))/(2*pi*real(frequency)) - cs_ref - cf_ref
print cs_ref cf_ref cin_ref
.endc
.end
