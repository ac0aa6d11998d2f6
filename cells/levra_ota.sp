* ==============================================================================
* levra_ota.sp  Folded-cascode OTA with resistive CMFB
* ==============================================================================
.subckt levra_ota INP INN OUTP OUTN VOCM VCMS VCMG AZ AZB VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tail, ten units of about 1.8 uA
xtail1    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail8    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail9    tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail10   tail    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt pair, body at source, four units a side for the common centroid
* 100 um a side keeps the pair near weak inversion at 9 uA, for 167 uS at tt
* and 147 uS at ss_hot, which sets C/(beta gm) for settling. L = 0.35 um leaves
* the tail its headroom at ss_cold.
xinp1     foldn   INP     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinp2     foldn   INP     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinp3     foldn   INP     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinp4     foldn   INP     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinn1     foldp   INN     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinn2     foldp   INN     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinn3     foldp   INN     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xinn4     foldp   INN     tail    tail sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
* fixed half from VBN
xsfp1     foldp   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfp2     foldp   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfp3     foldp   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfp4     foldp   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfp5     foldp   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfn1     foldn   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfn2     foldn   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfn3     foldn   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfn4     foldn   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsfn5     foldn   VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* steered half, mirrored from the error amplifier's VOCM-side diode
xssp1     foldp   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssp2     foldp   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssp3     foldp   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssp4     foldp   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssp5     foldp   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssn1     foldn   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssn2     foldn   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssn3     foldn   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssn4     foldn   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xssn5     foldn   cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascodes
* L = 1 um holds their output resistance at ss_hot, where the gain is lowest,
* without a longer device's knee at the swing ends.
xncp      OUTP    VBNC    foldp   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncn      OUTN    VBNC    foldn   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* PMOS cascode loads
* ------------------------------------------------------------------------------
* sources, five units a side
xplp1     loadp   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplp2     loadp   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplp3     loadp   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplp4     loadp   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplp5     loadp   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpln1     loadn   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpln2     loadn   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpln3     loadn   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpln4     loadn   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpln5     loadn   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes
* L = 1 um as the NMOS side, and three times as wide for the PMOS mobility.
xpcp      OUTP    VBPC    loadp   VDD  sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpcn      OUTN    VBPC    loadn   VDD  sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ------------------------------------------------------------------------------
* Common-mode detector
* ------------------------------------------------------------------------------
* Each leg is 20 segments of 135 um, about 20 MOhm at tt and twice the
* cascode output resistance at ss_hot. The kit's model holds the area
* capacitance only and Magic extracts no resistor body, so the segments' edges
* come from the project's extraction of the drawn block (layout/leg_edges.py).

* leg from OUTP
xrp1     OUTP    legp1   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp2     legp1   legp2   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp3     legp2   legp3   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp4     legp3   legp4   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp5     legp4   legp5   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp6     legp5   legp6   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp7     legp6   legp7   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp8     legp7   legp8   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp9     legp8   legp9   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp10    legp9   legp10  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp11    legp10  legp11  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp12    legp11  legp12  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp13    legp12  legp13  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp14    legp13  legp14  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp15    legp14  legp15  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp16    legp15  legp16  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp17    legp16  legp17  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp18    legp17  legp18  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp19    legp18  legp19  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrp20    legp19  VCMS    VSS sky130_fd_pr__res_xhigh_po_0p35 l=135

* leg from OUTN
xrn1     OUTN    legn1   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn2     legn1   legn2   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn3     legn2   legn3   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn4     legn3   legn4   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn5     legn4   legn5   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn6     legn5   legn6   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn7     legn6   legn7   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn8     legn7   legn8   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn9     legn8   legn9   VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn10    legn9   legn10  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn11    legn10  legn11  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn12    legn11  legn12  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn13    legn12  legn13  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn14    legn13  legn14  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn15    legn14  legn15  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn16    legn15  legn16  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn17    legn16  legn17  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn18    legn17  legn18  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn19    legn18  legn19  VSS sky130_fd_pr__res_xhigh_po_0p35 l=135
xrn20    legn19  VCMS    VSS sky130_fd_pr__res_xhigh_po_0p35 l=135

* bypass, two 0.25 pF units a leg, top plates on the sensed node
xcbp1     VCMS    OUTP    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbp2     VCMS    OUTP    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbn1     VCMS    OUTN    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbn2     VCMS    OUTN    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ------------------------------------------------------------------------------
* Detector equalising switches
* ------------------------------------------------------------------------------
* Kept near 100 kOhm to 1 MOhm across corners: low enough to clear the bypass
* charge within AZ, high enough that the OTA still stores its offset.
xeqn_out_p OUTP    AZ      VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqp_out_p OUTP    AZB     VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqn_out_n OUTN    AZ      VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqp_out_n OUTN    AZB     VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqn_mid_p legp10  AZ      VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqp_mid_p legp10  AZB     VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqn_mid_n legn10  AZ      VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqp_mid_n legn10  AZB     VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Half-length dummies on the detector side of every switch, on the opposite
* phase. Without them the channel charge released when AZ opens sits on the
* bypass capacitors, and the loop restores VCMS by moving the outputs about 35 mV.
xdn_out_p  VCMS    AZB     VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_out_p  VCMS    AZ      VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_out_n  VCMS    AZB     VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_out_n  VCMS    AZ      VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_mid_p1 legp10  AZB     legp10  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_mid_p1 legp10  AZ      legp10  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_mid_p2 VCMS    AZB     VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_mid_p2 VCMS    AZ      VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_mid_n1 legn10  AZB     legn10  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_mid_n1 legn10  AZ      legn10  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_mid_n2 VCMS    AZB     VCMS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp_mid_n2 VCMS    AZ      VCMS    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* tail, four units
xetail1   etail   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xetail2   etail   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xetail3   etail   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xetail4   etail   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt pair, body at source
* The pair's offset reaches the output common mode one for one, so each side
* has 70 um2 for a sigma of 1.8 mV. L stays at 0.35 um for the tail's headroom
* at ss_cold.
xes1      cmg     VCMG    etail   etail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xes2      cmg     VCMG    etail   etail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xeo1      cmd     VOCM    etail   etail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xeo2      cmd     VOCM    etail   etail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* Cascoded diode loads, two sink units each. The diodes sit at the sinks' Vds,
* so the steered half mirrors 2.5 times without a systematic error.
xedcg     cmg     VBNC    edg     VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xedg1     edg     cmg     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xedg2     edg     cmg     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xedco     cmd     VBNC    edo     VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xedo1     edo     cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xedo2     edo     cmd     VSS     VSS  sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends levra_ota
