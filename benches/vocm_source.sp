* ==============================================================================
* vocm_source.sp  Pixel-mode channel fed from shared references
* ==============================================================================
.include cells/levra_cds.sp
.include cells/levra_channel.sp
.include benches/photodiode.sp
.include benches/row_timing.sp

.param vdd=1.8 vrst=3.3 ibias=1u vocm=0.8 fill=1 fill_next=1 fill_third=0
.param rshare=400k cshare=50f rshare_ref=400k cshare_ref=50f

* supplies and bias current
vsupply vdd     0 {vdd}
vpixel  vdd_pix 0 {vdd}
iibias  vdd   ibias {ibias}
ribias  ibias 0 50meg
cibias  ibias 0 0.5p

* pixel and column line
xpd   pd 0                 levra_photodiode fill={fill} fill_next={fill_next}
+     fill_third={fill_third} start={trow+1.6u}
xpix  pd tx rst sel col vdd_pix 0 levra_pixel
cw_col col 0 2p

* channel and its next stage
xdut  col testp testn test_en az vocm vref ibias outp outn vdd 0 levra_channel
cload_p outp 0 1p
cload_n outn 0 1p

* The admittance runs below open the hold before their own operating points.
.include benches/detector_hold.sp

* The amplifier inputs have no DC path with AZ open, so 1e15 Ohm across each AZ
* switch sets the gain-phase operating point of the admittance runs.
rdc_sig xdut.inn outp 1e15
rdc_ref xdut.inp outn 1e15

* ------------------------------------------------------------------------------
* Shared references
* ------------------------------------------------------------------------------
* 4000 columns share each reference's 100 Ohm and 200 pF, so a column sees
* 400 kOhm and 50 fF. vadm and vadm_ref carry the pin currents.
vvocm    vocm_src  0          {vocm}
rvocm    vocm_src  vocm_share {rshare}
cvocm    vocm_share 0         {cshare}
vadm     vocm_share vocm      dc 0 ac 0

rvref    vocm_src  vref_share {rshare_ref}
cvref    vref_share 0         {cshare_ref}
vadm_ref vref_share vref      dc 0 ac 0

* pixel mode, tester pins idle at VOCM
vten    ten_src   0 0
rten    ten_src   test_en 1k
vtestp  testp_src 0 {vocm}
vtestn  testn_src 0 {vocm}
rtestp  testp_src testp 1k
rtestn  testn_src testn 1k

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Two full-scale rows. The gain is taken in the first, over the same row without
* light: the output step at the read over the column step, each less the dark
* row's. The channel bench's baseline, the output just after AZ opens, is
* printed as gain_held; here it still carries VREF's return through 400 kOhm
* from the AZ switches' kick (6.1 mV at ff_hot_low, 0.15 us after AZ opens),
* which is gone by the read. The ripple is taken from the end of the AZ phase
* to the read. The charges are a
* pin's current integrated over the second row's AZ phase, which returns the
* first row's signal charge, and over the first row from the end of AZ to the
* read.
*
* The admittance runs hold the pixel in reset with its row selected, so that the
* column sits at its reset level, and take each pin's current over its voltage
* in pixel and test mode, each with AZ closed and open. Each pin's load is its
* capacitance at 10 kHz.
.control
set num_threads=1
save v(col) v(outp) v(outn) v(vocm) v(vref) i(vadm) i(vadm_ref)
tran 2n 20.5u
let vod = v(outp) - v(outn)
meas tran col_held find v(col) at=$&t_held
meas tran col_read find v(col) at=$&t_read
meas tran out_held find vod    at=$&t_held
meas tran out_read find vod    at=$&t_read
meas tran vocm_top    max v(vocm) from=$&t_az_end to=$&t_read
meas tran vocm_bottom min v(vocm) from=$&t_az_end to=$&t_read
meas tran vref_top    max v(vref) from=$&t_az_end to=$&t_read
meas tran vref_bottom min v(vref) from=$&t_az_end to=$&t_read
meas tran vocm_signal integ i(vadm)     from=$&t_az_end to=$&t_read
meas tran vocm_az     integ i(vadm)     from=$&t_az_next to=$&t_az_next_end
meas tran vref_signal integ i(vadm_ref) from=$&t_az_end to=$&t_read
meas tran vref_az     integ i(vadm_ref) from=$&t_az_next to=$&t_az_next_end
let gain_held = (out_read - out_held)/(col_held - col_read)
let vocm_ripple_mv = 1000*(vocm_top - vocm_bottom)
let vref_ripple_mv = 1000*(vref_top - vref_bottom)
let vocm_charge_az_fc = 1e15*vocm_az
let vocm_charge_signal_fc = 1e15*vocm_signal
let vref_charge_az_fc = 1e15*vref_az
let vref_charge_signal_fc = 1e15*vref_signal
echo "gain_held = $&gain_held"
echo "vocm_ripple_mv = $&vocm_ripple_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "vocm_charge_az_fc = $&vocm_charge_az_fc"
echo "vocm_charge_signal_fc = $&vocm_charge_signal_fc"
echo "vref_charge_az_fc = $&vref_charge_az_fc"
echo "vref_charge_signal_fc = $&vref_charge_signal_fc"
set bright_out = "$&out_read"
let bright_step = col_held - col_read
set bright_step = "$&bright_step"

* the same row without light
alterparam fill=0
alterparam fill_next=0
reset
save v(col) v(outp) v(outn)
let t_dark_end = t_read + 0.1u
tran 2n $&t_dark_end
let vod = v(outp) - v(outn)
meas tran col_held_dark find v(col) at=$&t_held
meas tran col_read_dark find v(col) at=$&t_read
meas tran out_read_dark find vod    at=$&t_read
let gain = ($bright_out - out_read_dark)/($bright_step - (col_held_dark - col_read_dark))
echo "gain = $&gain"

* operating point of the admittance runs
alter @vhold[pwl] = [ 0 0 1 0 ]
save v(vdd) v(rst) v(vocm) v(vref) v(xdut.vocm_filtered) i(vadm) i(vadm_ref)
op
let supply = v(vdd)
let row_rail = v(rst)
let filtered = v(xdut.vocm_filtered)
echo "vocm_filtered_v = $&filtered"
set supply = "$&supply"
set row_rail = "$&row_rail"
alter @vrowsel[pulse] = [ $row_rail $row_rail 0 1n 1n 1 2 ]

* each mode and phase
set runs = 0
foreach mode pixel test
  let level = $runs/2*$supply
  alter vten dc=$&level
  set az_level = $supply
  foreach phase az gain
    alter @vpreaz[pwl] = [ 0 $az_level 1 $az_level ]
    set az_level = 0
    op

    alter vadm acmag=1
    ac dec 50 10k 100meg
    alter vadm acmag=0
    let conductance = 1e6*real(i(vadm)/v(vocm))
    let load = 1e15*imag(i(vadm)/v(vocm))/(2*pi*frequency)
    let filter_db = db(v(xdut.vocm_filtered)/v(vocm))
    meas ac least min conductance
    meas ac load_low find load at=10k
    meas ac corner when filter_db=-3
    let corner_khz = corner/1e3
    set vocm_least = "$&least"
    echo "vocm_conductance_{$mode}_{$phase}_us = $vocm_least"
    echo "vocm_load_{$mode}_{$phase}_ff = $&load_low"
    echo "vocm_filter_{$mode}_{$phase}_khz = $&corner_khz"

    alter vadm_ref acmag=1
    ac dec 50 10k 100meg
    alter vadm_ref acmag=0
    let conductance_ref = 1e6*real(i(vadm_ref)/v(vref))
    let load_ref = 1e15*imag(i(vadm_ref)/v(vref))/(2*pi*frequency)
    meas ac least_ref min conductance_ref
    meas ac load_ref_low find load_ref at=10k
    set vref_least = "$&least_ref"
    echo "vref_conductance_{$mode}_{$phase}_us = $vref_least"
    echo "vref_load_{$mode}_{$phase}_ff = $&load_ref_low"

    if $runs = 0
      set lowest = $vocm_least
      set lowest_ref = $vref_least
    end
    if $vocm_least < $lowest
      set lowest = $vocm_least
    end
    if $vref_least < $lowest_ref
      set lowest_ref = $vref_least
    end
    let next = $runs + 1
    set runs = "$&next"
  end
end

* The worst is printed only when all four runs gave a value, and never as an
* exact zero, which only a pin with no load gives, so that either case fails as
* a missing figure.
if $runs = 4
  if $lowest <> 0
    echo "vocm_conductance_us = $lowest"
  end
  if $lowest_ref <> 0
    echo "vref_conductance_us = $lowest_ref"
  end
end
.endc
.end
