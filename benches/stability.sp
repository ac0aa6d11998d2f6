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
xbias   ibias vdd 0 vbp vbpc vbn vbnc vbcol vbcolc levra_bias
xcds    col testp testn test_en az vocm inp inn outp outn vdd 0 levra_cds
xdrv    az az_ota azb_ota vdd 0 levra_driver
xota    inp inn ota_outp ota_outn vocm vcms vcmg az_ota azb_ota vbp vbpc vbn vbnc vdd 0 levra_ota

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
* test mode, tester pins idle at VOCM
vvocm   vocm_src  0 {vocm}
rvocm   vocm_src  vocm    1k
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
* feedback. Every unity-gain crossing is taken and the worst 180 + phase(T) is
* the margin, so a loop with no crossing, or with positive feedback, prints no
* margin.

* The DC loop gain is read as the peak of |T|, because leakage on the floating
* inputs rolls the gain-phase loop off below about 10 Hz at 105 C.
.control
set num_threads=1
save v(vcms) v(vcmg) v(outp) v(outn) v(ota_outp) v(ota_outn) v(vdd)
+ vprobe_p#branch vprobe_n#branch vprobe_cm#branch
op
let supply = v(vdd)
set supply = "$&supply"

* gain phase, then the same runs with AZ closed
foreach phase gain az
  op
  let vcms_v = v(vcms)
  echo "vcms_{$phase}_v = $&vcms_v"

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

  * unity-gain crossings
  foreach loop dm cm
    let loop_gain = loop_{$loop}
    let magnitude_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    let log_frequency = log10(real(frequency))
    let points = length(loop_gain)

    let crossings = 0
    let margin = 1000
    let ugf = 0
    let peak_db = magnitude_db[0]
    let peak_real = real(loop_gain[0])
    let index = 0
    while index lt points - 1
      let this_db = magnitude_db[index]
      let next_db = magnitude_db[index+1]
      if this_db gt peak_db
        let peak_db = this_db
        let peak_real = real(loop_gain[index])
      end
      let sign_change = (this_db ge 0) * (next_db lt 0) + (this_db lt 0) * (next_db ge 0)
      if sign_change gt 0
        let fraction = this_db/(this_db - next_db)
        let phase_at = phase_deg[index] + fraction*(phase_deg[index+1] - phase_deg[index])
        if 180 + phase_at lt margin
          let margin = 180 + phase_at
        end
        if crossings eq 0
          let ugf = 10^(log_frequency[index] + fraction*(log_frequency[index+1] - log_frequency[index]))
        end
        let crossings = crossings + 1
      end
      let index = index + 1
    end
    echo "dc_loop_gain_{$loop}_{$phase}_db = $&peak_db"

    let negative_feedback = (peak_real gt 0) * (peak_db gt 0)
    if (crossings gt 0) * negative_feedback
      set margin_{$loop}_{$phase} = "$&margin"
      let ugf_mhz = ugf/1e6
      echo "pm_{$loop}_{$phase}_deg = $&margin"
      echo "ugf_{$loop}_{$phase}_mhz = $&ugf_mhz"
    end
  end

  alter vaz dc=$supply
end

* worse phase of each loop
if $?margin_dm_gain & $?margin_dm_az
  let worst = $margin_dm_gain
  if $margin_dm_az lt worst
    let worst = $margin_dm_az
  end
  echo "pm_dm_deg = $&worst"
end
if $?margin_cm_gain & $?margin_cm_az
  let worst = $margin_cm_gain
  if $margin_cm_az lt worst
    let worst = $margin_cm_az
  end
  echo "pm_cm_deg = $&worst"
end
.endc
.end
