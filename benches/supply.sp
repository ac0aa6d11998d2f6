* ==============================================================================
* supply.sp  Supply rejection of the output at 100 kHz
* ==============================================================================
.include benches/fixture.sp

.param vdd=1.8 vrst=3.3 test_en={vdd} ibias=1u
.param ripple=50m frequency=100k ripple_vdd=0 ripple_pix=0 phase=0 full_scale=0
.csparam tend={trow+10u}
.csparam amplitude={ripple}
.csparam frequency={frequency}

* supplies and bias current, each supply with its own ripple in series
vsupply vdd_dc  0       {vdd}
vripple vdd     vdd_dc  dc 0 ac 0 sin(0 {ripple_vdd*ripple} {frequency} 0 0 {phase})
vpixel  pix_dc  0       {vdd}
vpixrip vdd_pix pix_dc  dc 0 ac 0 sin(0 {ripple_pix*ripple} {frequency} 0 0 {phase})
iibias  vdd_dc  ibias   {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* tester pins idle at VOCM
vtestp  testp_src 0 {vocm}
vtestn  testn_src 0 {vocm}
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

* The amplifier inputs have no DC path with AZ open, so an inductor across each
* Cf sets the operating point of the AC runs, open at 100 kHz and short at DC,
* where a resistor would turn the AZ switches' leakage into volts. The series
* sources set the output: zero, or OUTP 0.5 V above VOCM and OUTN 0.5 V below.
ldc_sig xdut.inn offset_sig 1meg
vdc_sig offset_sig outp {-full_scale/2}
ldc_ref xdut.inp offset_ref 1meg
vdc_ref offset_ref outn {full_scale/2}

* Gear integration, because the trapezoidal rule rang on the inductors and
* stalled a transient at ss_hot with IBIAS at 0.8 uA.
.option method=gear

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* VDD is the source of an AC run in the gain phase, with AZ, reset and select
* open, at zero output and at full scale. The figures are the magnitudes at
* 100 kHz per volt of supply. An exactly symmetric circuit moves the differential
* output by nothing, so a differential transfer under 1e-8 is printed as that
* floor (160 dB) and never as an infinite rejection.
*
* The transients follow, for VDD and then VDD_PIX at zero output, one row each
* with the clocks running. The row time is the ripple's period, so the output
* at the read depends on the ripple's phase. Each part is half the difference of
* two runs whose ripples are of opposite sign (0 and 180 degrees for the
* in-phase part, 90 and 270 for the quadrature part). Both runs share every
* breakpoint and take alike steps, where a run without ripple would step
* differently at the clock edges and leave tens of microvolts in the
* difference. Each figure is the magnitude at the worst phase, per volt of
* ripple amplitude, and includes the ripple sampled when AZ opens. A
* differential part under 0.1 uV is below what the runs resolve, so it is
* printed as that floor (114 dB for 50 mV).
.control
set num_threads=1
save v(outp) v(outn)
let ac_floor = 1e-8
let floor = 1e-7

* AC, gain phase
alterparam prephase=0
foreach full 0 1
  set suffix = ""
  if $full = 1
    set suffix = "_fs"
  end
  alterparam full_scale=$full
  reset
  op
  let vod_dc = v(outp) - v(outn)
  echo "vod_dc{$suffix}_v = $&vod_dc"
  alter vripple acmag=1
  ac lin 1 $&frequency $&frequency
  let cm_mv_per_v = 1000*mag((v(outp) + v(outn))/2)
  let dm = mag(v(outp) - v(outn))
  if dm < ac_floor
    let dm = ac_floor
  end
  let psrr_dm_db = -20*log10(dm)
  echo "cm_vdd{$suffix}_mv_per_v = $&cm_mv_per_v"
  echo "psrr_dm_vdd{$suffix}_db = $&psrr_dm_db"
  alter vripple acmag=0
end
alterparam full_scale=0
alterparam prephase=1

* transients, each supply at four phases
foreach supply vdd pix
  alterparam ripple_vdd=0
  alterparam ripple_pix=0
  alterparam ripple_{$supply}=1
  foreach angle 0 180 90 270
    alterparam phase=$angle
    reset
    tran 2n $&tend
    let vod = v(outp) - v(outn)
    let vcm = (v(outp) + v(outn))/2
    meas tran vod_{$angle} find vod at=$&t_read
    meas tran vcm_{$angle} find vcm at=$&t_read
    set run_{$angle} = $curplot
  end

  * in-phase and quadrature parts
  let dm_in = ({$run_0}.vod_0 - {$run_180}.vod_180)/2
  let dm_quad = ({$run_90}.vod_90 - {$run_270}.vod_270)/2
  let cm_in = ({$run_0}.vcm_0 - {$run_180}.vcm_180)/2
  let cm_quad = ({$run_90}.vcm_90 - {$run_270}.vcm_270)/2
  let dm = sqrt(dm_in^2 + dm_quad^2)
  let cm = sqrt(cm_in^2 + cm_quad^2)
  if dm < floor
    let dm = floor
  end
  let cm_mv_per_v = 1000*cm/amplitude
  let psrr_dm_db = 20*log10(amplitude/dm)
  echo "cm_{$supply}_read_mv_per_v = $&cm_mv_per_v"
  echo "psrr_dm_{$supply}_read_db = $&psrr_dm_db"
end
.endc
.end
