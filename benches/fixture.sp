* ==============================================================================
* fixture.sp  Channel with its pixel, column and loads
* ==============================================================================
.include cells/levra_cds.sp
.include cells/levra_channel.sp
.include benches/photodiode.sp
.include benches/row_timing.sp

.param vocm=0.8 test_en=0 fill=0 fill_next=0 fill_third=0 ramp=0 test_source=1k

* pixel and column line
xpd   pd 0                 levra_photodiode fill={fill} fill_next={fill_next}
+     fill_third={fill_third} start={trow+1.6u}
xpix  pd tx rst sel col vdd_pix 0 levra_pixel
cw_col col 0 2p

* channel and its next stage
xdut  col testp testn test_en az vocm vref ibias outp outn vdd 0 levra_channel
cload_p outp 0 1p
cload_n outn 0 1p

* detector held at VOCM through the operating point
.include benches/detector_hold.sp

* common-mode and sampling references, test enable
* With ramp=1 VOCM and VREF rise from zero with the supply, until the first row.
* test_source=1e15 leaves TEST_EN undriven.
vvocm vocm_src 0 pwl(0 {vocm*(1-ramp)} {trow} {vocm})
rvocm vocm_src vocm 1k
vvref vref_src 0 pwl(0 {vocm*(1-ramp)} {trow} {vocm})
rvref vref_src vref 1k
vten  ten_src  0 {test_en}
rten  ten_src  test_en {test_source}
