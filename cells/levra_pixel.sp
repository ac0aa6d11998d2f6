* ==============================================================================
* levra_pixel.sp  4T pixel, thick-oxide reset and select
* ==============================================================================
.subckt levra_pixel PD TX RST SEL COL VDD_PIX VSS

* transfer gate
xtx   fd       TX   PD       VSS sky130_fd_pr__nfet_01v8       w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
