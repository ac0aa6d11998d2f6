* ==============================================================================
* levra_pixel.sp  4T pixel, thick-oxide reset and select
* ==============================================================================
.subckt levra_pixel PD TX RST SEL COL VDD_PIX VSS

* The floating diffusion is the transfer gate's drain and the reset device's
* source, two separate diffusions because one is thin and one thick oxide. Each
* is the smallest contacted diffusion of a 0.42 um device, 0.42 by 0.29 um
* (0.122 um2, 1.42 um of edge with the gate's), because its junction leaks from
* the reset sample to the read: 2.1 pA for both at 105 C, the dark level's and
* the leakage noise's source.

* transfer gate
* Its source is the pinned photodiode, whose junction is the photodiode's own,
* so the device carries none there.
xtx   fd       TX   PD       VSS sky130_fd_pr__nfet_01v8       w=0.42 l=0.25 ad=0.122 as=0 pd=1.42 ps=0

* reset, gate on the 3.3 V row rail
* Drains on the array's own supply, so the channel's VDD ripple stays off COL.
xrst  VDD_PIX  RST  fd       VSS sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower
xsf   VDD_PIX  fd   follower VSS sky130_fd_pr__nfet_01v8_lvt   w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58 ps=3.58

* row select, gate on the 3.3 V row rail
xsel  follower SEL  COL      VSS sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* wiring
cw_fd       fd       VSS 1.5f
cw_follower follower VSS 0.5f
.ends levra_pixel
