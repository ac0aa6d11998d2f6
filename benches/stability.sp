* ==============================================================================
* stability.sp  Phase margins of the differential and common-mode loops
* ==============================================================================
.include cells/levra_cds.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8 vcol=0.9

* supplies and bias current
vsupply vdd   0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* ------------------------------------------------------------------------------
* Channel blocks, wired as levra_channel
* ------------------------------------------------------------------------------
* The amplifier outputs (ota_outp, ota_outn) and the sensed node (vcms) are
* split from the rest of the channel by the probes below.
xbias   ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc vclamp levra_bias
xcds    col testp testn test_en az vref inp inn outp outn vdd 0 levra_cds
xdrv    az az_ota azb_ota vdd 0 levra_azdrv
xota    inp inn ota_outp ota_outn vocm_filtered vcms vcmg az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota
xvocm   vocm vocm_filtered 0 levra_vocm_filter

* starting guess for the operating point
* It holds only the first gmin step, so it does not keep the detector off the
* false operating points of the kit's xhigh_po model (Design failures, entry
* 41). The channel fixture's hold cannot be used here, because the deck has no
* transient, and so no pre-phase in which the hold could open.
.nodeset v(ota_outp)=0.8 v(ota_outn)=0.8 v(vcms)=0.8

* bias wiring
cw_vbp    vbp    0 20f
cw_vbpc   vbpc   0 20f
cw_vbn    vbn    0 20f
cw_vbnc   vbnc   0 20f
cw_vbcol  vbcol  0 10f
cw_vbcolc vbcolc 0 10f

* next stage
cload_p outp 0 1p
cload_n outn 0 1p

* The inputs have no DC path with AZ open, so 1e15 Ohm across each AZ switch
* sets the operating point. Its pole with Cf is under 1 mHz.
rdc_sig inn outp 1e15
rdc_ref inp outn 1e15

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* References through 1 kOhm in test mode. In pixel mode each is a column's
* share of the array's reference, 400 kOhm and 50 fF.
vvocm   vocm_src  0 {vocm}
rvocm   vocm_src  vocm    1k
cvocm   vocm      0       50f
rvref   vocm_src  vref    1k
cvref   vref      0       50f

* test mode first, tester pins idle at VOCM
vten    ten_src   0 {vdd}
rten    ten_src   test_en 1k
vtestp  testp_src 0 {vocm}
rtestp  testp_src testp   1k
vtestn  testn_src 0 {vocm}
rtestn  testn_src testn   1k

* column at its reset level, switched off in test mode
vcolumn col_src   0 {vcol}
rcolumn col_src   col     1k

* auto-zero, open for the first pass
vaz     az_src    0 0
raz     az_src    az      1k

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Each loop is broken by a series voltage source and a shunt current source on
* the driving side. All four stay at zero AC except in their own runs, so the
* other loop is closed while one is measured.

* differential, between the amplifier outputs and the CDS network
vprobe_p  outp ota_outp dc 0 ac 0
vprobe_n  outn ota_outn dc 0 ac 0 180
iprobe_p  0    ota_outp dc 0 ac 0
iprobe_n  0    ota_outn dc 0 ac 0 180

* common mode, between the detector and the error amplifier gate
vprobe_cm vcmg vcms     dc 0 ac 0
iprobe_cm 0    vcms     dc 0 ac 0

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Loop gain by Tian's method ("Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001). The voltage run gives
* Tv = -v(driver)/v(load) across the probe, and the current run gives
* Ti = -(1 + i)/i from the probe current i per unit injected. The return ratio
* T = (Tv Ti - 1)/(Tv + Ti + 2) is positive at low frequency for negative
* feedback. Each phase writes loop_dm and loop_cm to loop_PHASE.txt, and the
* bench's post script takes every unity-gain crossing and prints the worst
* 180 + phase(T) as the margin. A loop with no crossing, or with positive
* feedback, gets no margin and fails the run.

* Test mode writes loop_gain.txt and loop_az.txt, and pixel mode, with the
* column at its reset level, loop_pixel_gain.txt and loop_pixel_az.txt.
*
* The DC loop gain is read as the peak of |T|, because leakage on the floating
* inputs rolls the gain-phase loop off below about 10 Hz at 105 C.
.control
set num_threads=1
save v(vcms) v(vcmg) v(outp) v(outn) v(ota_outp) v(ota_outn) v(vdd)
+ vprobe_p#branch vprobe_n#branch vprobe_cm#branch
op
let supply = v(vdd)
set supply = "$&supply"

* test mode, then pixel mode, each in the gain phase and then with AZ closed
set prefix = ""
foreach mode test pixel
  foreach phase gain az
    op
    let vcms_v = v(vcms)
    echo "vcms_{$prefix}{$phase}_v = $&vcms_v"

    * differential loop
    alter vprobe_p acmag=0.5
    alter vprobe_n acmag=0.5
    ac dec 20 1 1g
    let tv = -(v(ota_outp) - v(ota_outn))/(v(outp) - v(outn))
    set voltage_run = $curplot
    alter vprobe_p acmag=0
    alter vprobe_n acmag=0

    alter iprobe_p acmag=0.5
    alter iprobe_n acmag=0.5
    ac dec 20 1 1g
    let probe_current = i(vprobe_p) - i(vprobe_n)
    let ti = -(1 + probe_current)/probe_current
    let tv = {$voltage_run}.tv
    let loop_dm = (tv*ti - 1)/(tv + ti + 2)
    set differential_run = $curplot
    alter iprobe_p acmag=0
    alter iprobe_n acmag=0

    * common-mode loop
    alter vprobe_cm acmag=1
    ac dec 20 1 1g
    let tv = -v(vcms)/v(vcmg)
    set voltage_run = $curplot
    alter vprobe_cm acmag=0

    alter iprobe_cm acmag=1
    ac dec 20 1 1g
    let probe_current = i(vprobe_cm)
    let ti = -(1 + probe_current)/probe_current
    let tv = {$voltage_run}.tv
    let loop_cm = (tv*ti - 1)/(tv + ti + 2)
    let loop_dm = {$differential_run}.loop_dm
    alter iprobe_cm acmag=0

    * return ratios, complex
    wrdata loop_{$prefix}{$phase}.txt loop_dm loop_cm

    alter vaz dc=$supply
  end

  * pixel mode through the array's share of each reference
  set prefix = "pixel_"
  alter vaz dc=0
  alter vten dc=0
  alter rvocm 400k
  alter rvref 400k
end
.endc
.end
