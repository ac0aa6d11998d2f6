* ==============================================================================
* levra_vocm_filter.sp  Low-pass from the VOCM pin to the amplifier
* ==============================================================================
.subckt levra_vocm_filter IN OUT VSS

* The corner sits near 300 kHz, well under the common-mode loop's crossing of
* 3 to 8 MHz. The series resistor also keeps the pin's conductance positive,
* where the error amplifier's gate alone gives about -6 uS at 100 MHz.

* series resistor
xr1    IN  OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=143

* shunt capacitor, two 0.25 pF units
xc1    OUT VSS     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2    OUT VSS     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire loads
cw_in  IN  VSS 2f
cw_out OUT VSS 5f
.ends levra_vocm_filter
