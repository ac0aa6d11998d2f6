* ==============================================================================
* levra_azdrv.sp  OTA auto-zero driver on a held rail
* ==============================================================================
.subckt levra_azdrv IN OUT OUTB VBP VDD VSS

* ------------------------------------------------------------------------------
* Complement, from VDD
* ------------------------------------------------------------------------------
xmn_inv   inb   IN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_inv   inb   IN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Held rail
* ------------------------------------------------------------------------------
* The rail is refreshed from VDD while AZ is high and held through the gain
* phase, so the OTA's AZB dummies on the sensed node see no supply ripple while
* the output is formed.
xmp_hold  rail  hold  VDD   VDD   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* late opening of the hold switch
* The switch opens about 25 ns after AZ falls, so VDD, not the reservoir,
* charges AZB's edge. Drawn from the reservoir, that edge would droop the rail
* by 50 mV, and the dummies, switched 3 % short of the switches, would leave
* 2.7 mV on the output common mode.
xmn_delay hold  IN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_delay hold  IN    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc_delay VSS   hold  VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58 ps=4.58

* keeper
* Five pfets on the OTA's source bias, each a 1/190 copy of an OTA unit, so
* about 25 MOhm in triode at every corner, because VBP keeps their Vsg. They
* hold the rail at VDD for the operating point and return the gain phase's
* leakage. With the reservoir they are a 100 us low-pass.
xmp_keep1 rail  VBP   keep1 VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep2 keep1 VBP   keep2 VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep3 keep2 VBP   keep3 VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep4 keep3 VBP   keep4 VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep5 keep4 VBP   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reservoir, 4 pF of gate
xmc1      VSS   rail  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58
xmc2      VSS   rail  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58
xmc3      VSS   rail  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58
xmc4      VSS   rail  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58
xmc5      VSS   rail  VSS   VSS   sky130_fd_pr__nfet_01v8 w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Outputs, from the rail
* ------------------------------------------------------------------------------
* Both edges swing to the rail, so the equalising switches and their dummies
* trade equal charge. The pfets' wells sit on the rail. The two devices
* that are off in the gain phase are long, because their leakage at 105 C
* would otherwise pull the rail down through the keeper.
xmn_out   OUT   inb   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_out   OUT   inb   rail  rail  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_outb  OUTB  IN    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_outb  OUTB  IN    rail  rail  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cw_inb    inb   VSS   2f
cw_hold   hold  VSS   2f
cw_rail   rail  VSS   5f
cw_out    OUT   VSS   3f
cw_outb   OUTB  VSS   3f
.ends levra_azdrv
