* ==============================================================================
* levra_cds.sp  CDS capacitor network, switches and drivers
* ==============================================================================
.subckt levra_cds COL TESTP TESTN TEST_EN AZ VOCM INP INN OUTP OUTN VDD VSS

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
xdrv_az   AZ      az      az_b   VDD VSS levra_driver
xdrv_test TEST_EN test    test_b VDD VSS levra_driver

* ------------------------------------------------------------------------------
* Input multiplexers
* ------------------------------------------------------------------------------
* signal side
xsw_col   COL   bottom_sig test_b test   VDD VSS levra_tgate
xsw_testp TESTP bottom_sig test   test_b VDD VSS levra_tgate

* reference side
* In pixel mode Cs_ref draws its charge from VOCM through xsw_vocm as the input
* common mode moves, so that switch is a signal path like xsw_col.
xsw_vocm  VOCM  bottom_ref test_b test   VDD VSS levra_tgate
xsw_testn TESTN bottom_ref test   test_b VDD VSS levra_tgate

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* A unit is drawn 11.03 um square, which the kit's 0.15 um edge growth makes
* 0.25 pF at nominal. Every unit is its own instance so that each takes its own
* mismatch draw.

* Cs_sig
xcs_sig1 INN bottom_sig sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_sig2 INN bottom_sig sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_sig3 INN bottom_sig sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_sig4 INN bottom_sig sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cf_sig
xcf_sig  INN OUTP       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cs_ref
xcs_ref1 INP bottom_ref sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_ref2 INP bottom_ref sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_ref3 INP bottom_ref sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_ref4 INP bottom_ref sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cf_ref
xcf_ref  INP OUTN       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ------------------------------------------------------------------------------
* Auto-zero switches
* ------------------------------------------------------------------------------
xsw_az_sig INN OUTP az az_b VDD VSS levra_tgate
xsw_az_ref INP OUTN az az_b VDD VSS levra_tgate

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The bottom-plate loads include the plates' capacitance to substrate, which the
* kit's MIM model leaves out.
cw_col        COL        VSS  2f
cw_testp      TESTP      VSS  2f
cw_testn      TESTN      VSS  2f
cw_vocm       VOCM       VSS  2f
cw_bottom_sig bottom_sig VSS  10f
cw_bottom_ref bottom_ref VSS  10f
cw_inn        INN        VSS  3f
cw_inp        INP        VSS  3f
cw_outp       OUTP       VSS  3f
cw_outn       OUTN       VSS  3f

* coupling across Cf
cw_fb_sig     INN        OUTP 0.1f
cw_fb_ref     INP        OUTN 0.1f
.ends levra_cds
