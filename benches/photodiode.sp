* ==============================================================================
* photodiode.sp  Pinned photodiode bench model, charge well
* ==============================================================================
* fill, fill_next and fill_third are the signals of the first three rows as
* fractions of full scale. charge_full is the charge that moves the column by
* about 250 mV at tt.
.subckt levra_photodiode PD VSS fill=0 fill_next=0 fill_third=0 charge_full=1.08f
+ start=1.6u length=1.6u rowtime=10u edge=5n well=2f replica_current=100p

* well
cwell PD VSS {well}

* photocurrent, one packet a row
iphoto PD VSS pwl(0 0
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

* empty-well level
* The well is emptied to the level that the transfer gate leaves, taken from a
* replica of that gate at its tail current, while the row is in reset. The
* anchor is a switch because a fixed resistor high enough to hold the packet
* loses to gmin across the junctions and leaves a dark charge. The replica's
* level is buffered, because at 100 pA it could not pull a bright row's well
* back up within the window and the next row read 0.38 mV high at the column.
vreplica  gate   VSS   {vdd}
xreplica  gate   gate  empty VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
ireplica  empty  VSS   {replica_current}
epinned   pinned VSS   empty VSS 1
vpin      pin    VSS   pulse(0 1 {start-1.4u} {edge} {edge} {1u-edge} {rowtime})
spin      PD     pinned pin VSS pinning
.model pinning sw vt=0.5 vh=0 ron=1meg roff=1e15
.ends levra_photodiode
