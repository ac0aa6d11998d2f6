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

* detector hold for the operating point
* The kit's xhigh_po body resistance turns negative above about 1.2 kV across a
* 135 um leg segment, so the detector has false operating points with its leg
* nodes at kilovolts and the outputs beyond a rail. Newton did not converge from
* the starting guess in any mismatch run, and a gmin step could throw the
* detector there, because the guess holds only the first step. Bench switches
* tie the outputs, the leg midpoints and the sensed node to VOCM through 1 kOhm
* for the whole operating point and open in the pre-phase, 0.2 us before AZ does.
.nodeset v(outp)=0.8 v(outn)=0.8 v(xdut.vcms)=0.8
vhold    hold 0 pwl(0 {prephase} {trow-0.3u} {prephase} {trow-0.3u+tedge} 0)
shold_p  outp             xdut.vcms hold 0 detector_hold
shold_n  outn             xdut.vcms hold 0 detector_hold
shold_mp xdut.xota.legp10 xdut.vcms hold 0 detector_hold
shold_mn xdut.xota.legn10 xdut.vcms hold 0 detector_hold
shold_s  xdut.vcms        vocm_src  hold 0 detector_hold
.model detector_hold sw vt=0.5 vh=0 ron=1k roff=1e15

* common-mode and sampling references, test enable
* With ramp=1 VOCM and VREF rise from zero with the supply, until the first row.
* test_source=1e15 leaves TEST_EN undriven.
vvocm vocm_src 0 pwl(0 {vocm*(1-ramp)} {trow} {vocm})
rvocm vocm_src vocm 1k
vvref vref_src 0 pwl(0 {vocm*(1-ramp)} {trow} {vocm})
rvref vref_src vref 1k
vten  ten_src  0 {test_en}
rten  ten_src  test_en {test_source}
