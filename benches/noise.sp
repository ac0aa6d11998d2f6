* ==============================================================================
* noise.sp  Column-referred noise estimate in the gain phase
* ==============================================================================
* The blocks are wired as in levra_channel, so that the amplifier inputs can be
* reached for their DC point.
.include cells/levra_cds.sp
.include benches/photodiode.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8
.param cs=1p cf=0.25p cin=0.3p fcds=23k

* supplies and bias current
vsupply vdd   0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* pixel, selected and dark
* Reset is held on for the DC point only. The diffusion's reset noise is removed
* by the double sampling, so leaving it out is right.
vsel  sel 0 {vrst}
vrst  rst 0 {vrst}
vtx   tx  0 0
xpd   pd 0 levra_photodiode
xpix  pd tx rst sel col vdd 0 levra_pixel
cw_col col 0 2p

* channel blocks in the gain phase, pixel mode
xbias   ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc levra_bias
xcolsrc col vbcol vbcolc 0 levra_colsrc
xcds    col testp testn 0 0 vocm inp inn outp outn vdd 0 levra_cds
xdrv    0 az_ota azb_ota vdd 0 levra_driver
xota    inp inn outp outn vocm vcms vcms az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota
cload_p outp 0 1p
cload_n outn 0 1p

* DC point of the floating amplifier inputs
* 10 GOhm across each Cf is open above 100 Hz and is made noiseless, so that it
* only sets the operating point.
rdc_sig inn outp 10g noisy=0
rdc_ref inp outn 10g noisy=0

* references
vvocm  vocm  0 {vocm} ac 1
vtestp testp 0 {vocm}
vtestn testn 0 {vocm}

* temperature probe for kT/C
btemp  temp_probe 0 v=temper
rtemp  temp_probe 0 1meg

.control
op
let kelvin = v(temp_probe) + 273.15
noise v(outp,outn) vvocm dec 20 23k 1g 1
setplot noise2
print all
.endc
.end
