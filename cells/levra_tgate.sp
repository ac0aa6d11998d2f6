* ==============================================================================
* levra_tgate.sp  CDS transmission gate, lvt pair
* ==============================================================================
.subckt levra_tgate A B EN ENB VDD VSS

* nmos half
* L = 0.5 um on purpose. The lvt nfet's threshold falls with gate length, so near
* 0.8 V at ss_cold this device has under half the resistance per square of a
* minimum-length one.
xmn A EN  B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos half
* L = 1 um to hold off-leakage. At ff, 105 C and 1.62 V a minimum-length lvt
* pfet leaks 0.4 nA from a 1.3 V output into the OTA input through the open AZ
* switch, which drains Cf through the gain phase.
xmp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends levra_tgate
