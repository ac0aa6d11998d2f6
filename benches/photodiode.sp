* ==============================================================================
* photodiode.sp  Pinned photodiode bench model, charge well
* ==============================================================================
* fill, fill_next and fill_third are the signals of the first three rows as
* fractions of full scale. charge_full is the charge that moves the column by
* about 250 mV at tt.
*
* A pinned photodiode keeps its electrons in a well below its pinning level and
* has none left above it. The well is the capacitor well on its own node, joined
* to PD, the transfer gate's source, by a conductance reach that stays closed
* while the well holds charge (below the pinning level) or while PD lies below
* the well, and opens once the well is empty and PD above it. So the transfer
* gate empties the well within nanoseconds and then finds only PD's own small
* capacitance empty to draw from: a dark row moves almost no charge and a small
* signal is transferred whole. A linear well pinned to a fixed level instead
* gave up a few millivolts at the column in every dark row and kept most of a
* small signal. The pinning level is where a replica of the transfer gate, on
* at VDD, carries pin_current, so that it tracks the gate over the corners. The
* well is emptied by the shutter pulse of the row timing, with the diffusion in
* reset, as a rolling shutter empties a row before its exposure.
.subckt levra_photodiode PD VSS fill=0 fill_next=0 fill_third=0 charge_full=0.95f
+ start=1.6u length=1.6u rowtime=10u edge=5n well=2f empty=0.01f soft=0.2m reach=1u
+ pin_current=10n

* well
* soft sets how sharply the joint opens; 0.2 mV leaves the empty well within
* a millivolt of the pinning level, a few attocoulombs.
cempty PD   VSS  {empty}
cwell  well VSS  {well}
rwell  well vpin 1e13
bwell  PD   well i=(v(PD) - v(well))*{reach}*(1 - 1/(1 + exp(min((v(vpin) - v(well))/{soft}, 200)))
+      /(1 + exp(min((v(well) - v(PD))/{soft}, 200))))

* photocurrent into the well, one packet a row
iphoto well VSS pwl(0 0
+ {start}                         0
+ {start+edge}                    {fill*charge_full/length}
+ {start+length}                  {fill*charge_full/length}
+ {start+length+edge}             0
+ {start+rowtime}                 0
+ {start+rowtime+edge}            {fill_next*charge_full/length}
+ {start+rowtime+length}          {fill_next*charge_full/length}
+ {start+rowtime+length+edge}     0
+ {start+2*rowtime}               0
+ {start+2*rowtime+edge}          {fill_third*charge_full/length}
+ {start+2*rowtime+length}        {fill_third*charge_full/length}
+ {start+2*rowtime+length+edge}   0)

* pinning level
vpinning  pgate  VSS   {vdd}
xpinning  pgate  pgate vpin VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0 pd=1.42 ps=0
ipinning  vpin   VSS   {pin_current}
.ends levra_photodiode
