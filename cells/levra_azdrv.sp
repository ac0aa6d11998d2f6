* ==============================================================================
* levra_azdrv.sp  OTA auto-zero driver on a held rail
* ==============================================================================
.subckt levra_azdrv IN OUT OUTB VDD VSS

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

* keeper, about 20 MOhm
* A chain of long pfets in place of poly, in a third of the area. It holds the
* rail at VDD for the operating point and returns the gain phase's leakage.
* The gates sit on VSS and the wells on the rail, so that no supply ripple
* reaches the chain's channel, and the chain's own gate capacitance adds to the
* reservoir. With the reservoir it is a low-pass of about 100 us.
xmp_keep1  rail   VSS  keep1  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep2  keep1  VSS  keep2  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep3  keep2  VSS  keep3  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep4  keep3  VSS  keep4  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep5  keep4  VSS  keep5  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep6  keep5  VSS  keep6  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep7  keep6  VSS  keep7  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep8  keep7  VSS  keep8  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep9  keep8  VSS  keep9  rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep10 keep9  VSS  keep10 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep11 keep10 VSS  keep11 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep12 keep11 VSS  keep12 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep13 keep12 VSS  keep13 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep14 keep13 VSS  keep14 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep15 keep14 VSS  keep15 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep16 keep15 VSS  keep16 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep17 keep16 VSS  keep17 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep18 keep17 VSS  keep18 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep19 keep18 VSS  keep19 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep20 keep19 VSS  keep20 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep21 keep20 VSS  keep21 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep22 keep21 VSS  keep22 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep23 keep22 VSS  keep23 rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_keep24 keep23 VSS  VDD    rail  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
