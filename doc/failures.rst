.. =============================================================================
.. failures.rst  Design failures met and their fixes
.. =============================================================================

Design failures
===============

Each failure met while the channel was built is given with its cause and its fix.
All were found on the schematic at the typical corner unless another corner is named.

1. Regular-Vt transmission gate dead at ss_cold
-----------------------------------------------

A first transmission gate of nfet_01v8 and pfet_01v8 devices could not pass a node
at 0.8 V at 1.62 V and -40 C, so the CDS output held the previous row. The cause
is the gate drive that the design review predicts (finding R2). Every CDS switch is
now a gate of nfet_01v8_lvt and pfet_01v8_lvt devices, and the switch bench prints
its on-resistance from 0.3 to 1.3 V at every corner.

2. Photodiode pulled to half its reset level by gmin
----------------------------------------------------

The photodiode model held its reset level through a 1 TOhm anchor, and ngspice's
gmin from every node to ground divided that down, so the diode started a row at
0.65 V (run ``channel``) and the dark row carried a large false signal. The model now pins the
diode node with an ideal bench switch that is closed only while RST is high, and
open otherwise.

3. Photodiode charge too large for the column
---------------------------------------------

At 1.25 fC of full-scale charge the column swung by 301 mV (run ``channel``), beyond the 250 mV that
the channel budgets at a 1 V differential output. The full-scale charge is now
1.05 fC.

4. Differential probe refused in a control-block measure
--------------------------------------------------------

``meas tran ... find v(outp,outn)`` fails inside a ``.control`` block. The
differential output is now taken as a vector first (``let vod = v(outp) - v(outn)``),
and ``.meas`` lines outside the control block use ``par('v(outp)-v(outn)')``.

5. Comment line without its star
--------------------------------

A comment line in the noise bench lacked its leading ``*`` and ngspice stopped with
a fatal error on an unknown device. Every comment line of a deck begins with a star.

6. Parameter named ln
---------------------

A subcircuit parameter named ``ln`` clashed with the natural logarithm in ngspice's
expression parser, and every expression using it was evaluated as the function.
The parameter was renamed.

7. A measure line read as a figure
----------------------------------

A ``meas`` in a control block prints its result as ``name = value``, the same form
as a figure, so an intermediate measure that took a figure's name was read as the
figure. Intermediate measures now take names of their own, and each figure is
printed once by ``echo``.

8. Runs of one bench colliding in one folder
--------------------------------------------

Two runs of the same bench at different corners, started at once into the default
output folder, overwrote each other's decks. Runs started together take their own
``--out`` folder.

9. Output common mode 36 mV high after auto-zero
------------------------------------------------

In the gain phase both outputs sat about 36 mV above VOCM (output_cm, 40.7 mV
against the 30 mV limit), although VCMS was within 1 mV of VOCM. The channel
charge of the detector's equalising switches, released when AZ opens, lands on the
bypass capacitors and the leg midpoints. The loop then restores VCMS by moving the
outputs by that charge over the bypass capacitance, and the error drains only
through the legs, with an estimated time constant of about 15 us. With the switches removed
the error fell to 0.3 mV, which confirmed the cause. Half-length dummies of both
types, on the opposite phase, now sit on the detector side of every equalising
switch. They leave the on-resistance that the design review sets unchanged, and the
error is 0.6 mV at tt (run ``output_cm``, schematic).

10. Values lost between analyses
--------------------------------

The lag and OTA gain benches computed a figure from vectors of two analyses, and
ngspice refused it, because every analysis opens a new plot and a ``let`` finds
only the vectors of the current one. Values needed by a later analysis are now
kept as strings with ``set`` and put back into the expression.

11. Column at zero in the pixel's DC sweep
------------------------------------------

The pixel bench swept the reset rail in a DC analysis to trace the column against
the diffusion, and the column stayed at zero. A DC analysis takes each PWL source
at time zero, where SEL is still low, so the pixel was never selected. A series
source on the SEL rail is set to the rail's level before the sweep.

12. Start-up figure set by the AZ edge of a later row
-----------------------------------------------------

The first start-up bench counted the settling time to the last sample outside
30 mV over three rows, and gave 20.2 us at every corner (run ``startup``, schematic). The
common mode had settled within 1.4 to 2.6 us. What the figure found was a
switching transient of 1 to 3 ns, up to 83 mV at ff_cold, when AZ closes at the
start of the third row and the full-scale output collapses onto the OTA input. The
settling time is now taken within the first row, as the specification defines it
(within one row time), and later rows are judged by their common-mode error at the
end of AZ and at the read, which is under 1 mV at every corner.

13. Settling over 2 us once the legs carry their true edges
-----------------------------------------------------------

The first cut carried each leg segment's edges as 18 fF, below Magic's poly
perimeter value of 55.27 aF/um an edge, and fixed, although the kit raises
poly-to-field capacitance by 19 % at cap high. With the edges at Magic's value and
scaled by the kit's sw_fox_poly_cap, settling at ss_hot was 2.07 us against 2 us
(run ``settling``, ss_hot, schematic). The legs' slow current through their own
capacitance holds the output outside 1 mV. Every unit current of the OTA was
raised by 4/3 through the ratio of the bias generator's PMOS reference, and each leg
segment was shortened from 180 to 135 um, so the legs' RC falls as the square
of the scale and the closed-loop output resistance as its inverse. Settling at
ss_hot is now 1.48 us, with power at 90.1 uW at tt (runs ``settling`` and
``power``, schematic).

14. CDS gain and settling lost to AZ switch leakage when fast and hot
---------------------------------------------------------------------

At ff, 1.62 V and 105 C, a crossing of the ranges outside the four sign-off
corners, the output drooped by about 1.8 mV/us through the gain phase, so
settling never met 1 mV (5.93 us) and the CDS gain was 3.912 (runs ``settling``
and ``cds_gain``, schematic). The minimum-length lvt pfet of the open AZ switch
leaked 0.43 nA from the high output into the OTA input (Vsg of -0.33 V, with a
threshold of about 0.08 V there), which drains Cf. At L = 1 um the same device
leaks 2 pA. Every transmission gate now has a pfet of w = 4, l = 1 um, which
leaves the worst on-resistance at ss_cold at 29.2 kOhm against 50 kOhm (run
``switch``, schematic). The crossing is kept as a sign-off corner, ff_hot_low,
where the CDS gain is 3.956 and settling 1.13 us.

15. Output common mode following the differential output after drawing
----------------------------------------------------------------------

On the first extracted OTA the output common mode was 5.0 mV off at tt (run
``output_cm``, extracted), against 0.3 mV on the schematic. Three causes added up.
The cascodes were drawn in 5 um fingers, which fall in another model width bin
than the schematic's 30 and 10 um devices, so their Vgs moved and the error
amplifier held 1.3 mV of static offset to supply the steered current. The
detector's two sides were wired differently (the switch groups of one side sat
under the transistor column, and legp10 carried 26.9 fF against 19.6 fF on
legn10), so during the bench's slow ramps the legs' distributed current pulled the
common mode with the differential output. And the VCMS bus ran beside the AZ gate
bus of another row (3.5 fF against 2.6 fF to AZB), which left a net charge on the
bypass capacitors when AZ opened. The cascodes are now drawn in fingers of at
least 10 um, the detector with its switches, dummies and bypass units is a
mirror pair with VCMS on the outer track of every switch row, and the error is
0.23 mV at tt and at most 0.85 mV at every corner (run ``output_cm``,
extracted).

16. Start-up lost to a heavy VBP
--------------------------------

A first sizing against the output common-mode mismatch lengthened every PMOS
source to l = 4 um. About 7 pF then hung on VBP, pulled by the 1 uA reference, so
the bias had not settled by the end of the first AZ phase and the common mode sat
335 mV off at tt (run ``startup``, schematic, no figure at any corner). The
sources were left at their unit size of w = 8, l = 2 um.

17. Mirrors of mixed geometry in the common-mode loop
-----------------------------------------------------

The common-mode loop holds the output by steering only a small share of the
sinks, so it absorbs very little mirror ratio error. A longer error amplifier
tail off the l = 2 um reference moved the output common mode by 64 to 88 mV, a
single reference device of four times the area by about 41 mV, and one wide
cascode in the sink reference stack by about 2 mV (runs ``output_cm``,
schematic). Every device of the sink reference is now four copies of the unit
that it mirrors, cascodes included.

18. A dead channel from a false operating point
-----------------------------------------------

One mismatch sample at ss_hot gave an output common mode 1.56 V off and a CDS gain
of zero, and one at ff_cold stopped with an overflow in the xhigh_po model's
expression (runs ``output_cm`` and ``cds_gain``, samples 17 and 13, extracted
OTA). The operating point that starts the transient had the detector leg nodes at
several kilovolts, the false solution of the kit's xhigh_po model, and the channel
never left it. The same sample with a starting guess of VOCM on both outputs and
the sensed node gave 3.24 mV. Every bench that holds the OTA now carries that
``.nodeset``.

19. Layout script errors while drawing
--------------------------------------

Four slips of the layout script were met while the OTA was drawn and redrawn,
each caught by the DRC decks or by ``signoff extract``. A via stack's met3 pad of
0.16 um2 broke the minimum area of 0.24 um2, and its 0.32 um met2 pad broke the
via2 enclosure, so the pads are now 0.5 and 0.4 um. Once the transistor column
grew below the top of the switch rows, a ring tie took a column VSS bus in its
height range and drew it across the detector, which shorted AZ to VSS, so a tie
now takes only a bus within its own ring's width. With the error amplifier pair
at w = 100 um drawn in fingers of 20 or 25 um, the taller row gave a via2 longer
than 0.2 um and a short between VDD and VSS, so the pair is drawn in fingers of
10 um, which is clean and matched.

20. A feedback capacitance read low by the model's capacitor run
----------------------------------------------------------------

With the outputs driven one at a time in the model's capacitor run
(``cds_caps``, tt, extracted OTA), Cf_sig read 0.2483 pF against 0.2501 pF. A
solve of the model's charge balance with that Cf gave a CDS gain 0.69 % above
the transistors' at tt and 0.60 % at ss_hot, over the 0.5 % of model_agreement. An output driven alone moves the
output common mode, and the detector and the folding nodes then couple about
-1.8 fF from the other output into the amplifier input, which never happens in
the gain phase because the common mode stays at VOCM. The outputs are now driven
in antiphase for Cf, and the model is within 0.03 % of the transistors at every
corner (``model``).

21. A deck's transient run twice in batch mode
----------------------------------------------

The output common-mode deck, given a control block with ``run`` and ``wrdata``
for the datasheet's curve, lost its row: ``output_cm`` was not measured at tt.
In batch mode ngspice runs the deck's ``.tran`` again after a control block that
calls ``run``, and the second pass's ``param`` measure failed. The same happened
to the model bench's transistor ``cds_gain`` run, which printed every figure
twice and took twice as long. Both control blocks now end with ``quit``.

22. Lag from the bench photodiode's empty level
-----------------------------------------------

A dark row after a full-scale row read 0.38 mV higher at the column than a dark
row after a dark one (run ``lag``, tt), while the channel alone recovered within
0.003 mV. Probes of the same run showed the photodiode 6.3 mV low at the end of
the next reset window and every later node equal. The empty level came from a
replica of the transfer gate at 100 pA, which could pull a bright row's well back
up only slowly through its subthreshold current. The replica's level is now
buffered in the bench model, the lag is 0.0013 mV at tt and 0.0001 mV at ss_hot
after a twice full-scale row, and the full-scale charge was raised from 1.05 to
1.08 fC, because the first row no longer starts above the empty level, to keep a
250 mV column swing (250.2 mV at tt, run ``channel``).

23. VOCM oscillating on a shared reference
------------------------------------------

Fed through a column's share of a shared reference (400 kOhm and 50 fF), VOCM
swung 134 mV peak to peak through the row and the channel gain was 3.891 at tt
(run ``vocm_source``, before the fix). The pin's input conductance was -8.7 uS
in one phase and -12.3 uS in another, because Cs_ref drew its signal charge from
VOCM, which also set the error amplifier's reference, and the loop through the
common-mode feedback closed on the pin. Cs_ref now samples its own pin, VREF,
and VOCM reaches the error amplifier through a low-pass of its own.

24. A low-pass alone on VOCM
----------------------------

A first fix put a 266 kOhm and 2 pF low-pass between VOCM and the error
amplifier and left Cs_ref on VOCM. The conductance became positive and the gain
3.9818 at tt, but VOCM still moved 28.0 mV from the end of AZ to the read,
because the pin's own 400 kOhm carried Cs_ref's signal charge of about 100 fC a
row, which no filter behind the pin can remove. The VREF pin of failure 23
carries that charge now.

25. VREF alone on the shared pins
---------------------------------

With Cs_ref on VREF and VOCM wired straight to the error amplifier's gate, the
VOCM pin's conductance was -6.24 uS at 100 MHz, which is the error amplifier's
gate, and its ripple 4.79 mV (run ``vocm_source``, tt). The filter's series
resistor, 143 um of xhigh_po (about 1.1 MOhm) with 0.5 pF of MIM, holds the
conductance positive and the ripple under 0.3 mV at every corner.

26. Model bench missing a channel cell
--------------------------------------

Once the VOCM filter became a cell of its own, the model bench stopped with
"unknown subckt levra_vocm_filter", because it lists the channel's cells itself.
The filter was added to that list.

27. Clamp level too high in its first cut
-----------------------------------------

The first clamp level left a spare of -97 to +21 mV between the normal reset
level and the level at which the clamp conducts (run ``pixel``), so the clamp
would have pulled on normal rows. The clamp replica's diode took 0.33 uA instead
of 0.1 uA from a short pfet on VBP, which also starved the replica follower, and
the offset below the follower was too small. The feed is now a pfet of l = 8 um
and the offset larger.

28. Clamp offset spread by the resistor corner
----------------------------------------------

An offset made as the replica current through a poly resistor spread the spare
by 118 mV over the corners, because the resistor moves by about 15 % either way
while IBIAS is fixed. The offset is now a ratio of poly units across VDD, which
brought the spread to 82 mV and the spare to 141 to 214 mV.

29. Clamp spare misread at the hot corners
------------------------------------------

The spare was first read from the column source's supply current, which also
carried the clamp enable inverter's leakage (about 6 nA at ff_hot_low), so it
read 132 mV instead of 141 mV. The pixel bench now reads the clamp device's own
current.

30. A held rail pulled back to VDD by its keeper
------------------------------------------------

The first auto-zero driver held its rail through the gain phase with a 2.4 MOhm
keeper of pfets (gates on VSS, wells on VDD), and the output common mode still
moved 45 mV per volt of VDD at tt (run ``supply``). The keeper brought the rail
back toward VDD within the gain phase, with a time constant of about 10 us. The
keeper is now about 20 MOhm, which with the reservoir is a low-pass of about
100 us.

31. A keeper gated from VBP
---------------------------

A keeper gated from the OTA's VBP coupled the ripple onto the held rail, because
VBP follows VDD, and more devices made it worse (20.97 to 21.84 mV/V at tt, run
``supply``). The keeper's gates now sit on VSS and its wells on the rail.

32. AZB's edge drawn from the reservoir
---------------------------------------

With the held rail charging AZB's rising edge, the rail drooped by 50 mV, the
dummies switched about 3 % short of the switches, and the output common mode
moved from 0.25 to 3.17 mV at tt (run ``output_cm``). The hold switch now opens
about 25 ns after AZ falls, so VDD charges that edge, the rail droops 8 mV and
``output_cm`` gives 0.50 mV.

33. pfet_01v8 longer than 20 um
-------------------------------

A keeper first drawn as one pfet of l = 50 or 80 um stopped ngspice with "could
not find a valid modelname", because the kit bins pfet_01v8 up to 20 um. The
keeper is a chain of 24 devices of l = 20 um.

34. Supply transients differenced against a quiet run
-----------------------------------------------------

Subtracting a run without ripple from one with it left about 25 uV of common-mode
difference, because the two runs step differently at the clock edges. The
supply bench now takes half the difference of two runs with ripple of opposite
sign.

35. A DC path for the floating inputs that fought the full-scale output
-----------------------------------------------------------------------

For the supply bench's AC run at a 1 V differential output, 1e15 Ohm across
each Cf gave the operating point only 0.35 V, because the AZ switches' leakage
flows through it. Inductors of 1 MH in series with an offset source now set the
full-scale point and are open at 100 kHz.

36. A time step too small at a run's last point
-----------------------------------------------

A supply run at ss_hot stopped with "Timestep too small" at its final point
after the test pins' sources were simplified, which shifted the time steps. The
transients now end with the row, as in the other benches.

37. A supply transient stalled by trapezoidal ringing
-----------------------------------------------------

In ``make bias`` the supply bench at ss_hot with IBIAS at 0.8 uA never finished
its transient with the ripple at 90 degrees. Shorter runs of the same deck found
the stall at the row's first SEL edge, 0.5 us in, and the same run finished with
the ripple at 80 degrees, with Gear integration, or with a 5 ns largest step,
but not with a 2 ns one. The bench's 1 MH inductors, which set the amplifier
inputs' operating point for its AC runs, stay in the transients, and the
trapezoidal rule rings on them. The supply deck now integrates by Gear's method.
Its AC figures did not move, its transient figures moved by up to 0.5 mV/V, and
the stalled case gives 17.5 mV/V.

38. Junction leakage hidden by the default gmin
-----------------------------------------------

Every bench ran with ngspice's default gmin of 1e-12, which puts about
1.35 pA across every junction at its reverse bias and hides the kit's own
leakage. With gmin at 1e-15 the first dark bench (the row timing of the time,
reset sample at 3.0 us and read at 9.8 us) read 5.63 mV at tt and 28.5 mV at
ss_hot at the read, drifting 2.30 mV/us at ss_hot (``signoff sim
signoff/levra.toml dark``, extracted OTA, schematic pixel). The diffusion's two
junctions leak 2.1 pA at 105 C; the shot noise of that charge was in no estimate, because the noise
bench holds the reset device on. Every configuration now sets gmin to 1e-15,
the reset sample and the read moved closer (section 5 of the datasheet), and the
noise bench counts the leakage's shot noise. Its first cut took the column's
slope 1 to 3 us after the diffusion's release, while the column still settled,
which read the leakage term 13 % high at 1 uA of IBIAS and 34 % high at 0.8 uA,
and the total 411 to 416 uV at 0.8 uA (``signoff sim signoff/levra.toml noise
--at ibias=0.8e-6,1.05e-6``, extracted OTA); the slope is now taken 3.5 to 7.5 us after it,
which gives the same term at both currents.

39. A bench photodiode that gave up charge in the dark and kept small signals
-----------------------------------------------------------------------------

The bench photodiode was a linear 2 fF well, pinned during reset to the level
at which a replica of the transfer gate carries 100 pA. The transfer gate drew
charge from it in every dark row (the well rose by 2 mV at tt and 5 mV at
ss_hot), which put 4.7 to 5.7 mV at tt and 11.6 to 14 mV at ss_hot into the
dark output, and it left most of a small signal in the well, because the
gate's current falls away exponentially as the well returns towards the pinned
level: a 10 % row moved the column by 5.8 mV instead of about 25 mV at tt. A
lower replica current cut the dark charge and widened the dead zone (1.9 mV
and 0.65 mV for a 10 % row at 30 pA and 10 pA). The transfer gate's source
junction on the photodiode also counted the photodiode twice, 2.4 mV of the
dark output at ss_hot.

The model is now a pinned well behind a joint that closes once the well is
empty (benches/photodiode.sp), emptied by a shutter pulse of the transfer gate
with the diffusion in reset, and the operating point is found with the transfer
gate closed too, as after the array's reset. Three forms were tried first on
the way: a charge-dependent capacitance written with ddt() in a behavioural
source, which ngspice 45 could not integrate (a time step too small even for a
linear ddt(2f*v)); a joint opened by PD's level, which the transfer gate's own
coupling opened at its rising edge, so the charge moved to PD's node and none
reached the diffusion; and a well pinned in every reset below the pinning
level, which transferred 95 mV at the output in a dark row. The transfer gate
has no as or ps now. With the model the dark output at tt is 0.35 mV and the
channel's gain is unchanged at full scale (sign-off run, ``dark`` and
``channel``, extracted OTA), but the transfer gate's own channel
still keeps about 36 aC of a row that follows dark rows (a 10 % row moves the
column by 15.5 mV instead of 25 mV at tt), and 0.61 mV at the column of a
full-scale row reaches the next dark row (``signoff sim signoff/levra.toml lag
--corner tt``, extracted OTA), against 0.38 mV with the linear well. The figures
of the linear well above are from ``signoff sim`` of ``dark`` and of a
transfer deck of this work at tt and ss_hot, extracted OTA.

40. A held baseline inside VREF's return
----------------------------------------

With the reset sample moved to 3.3 us and the held point 0.15 us after it, the
``vocm_source`` gain read 3.9226 at ff_hot_low in the sign-off run, below its
limit of 3.94, while the output at the read (0.9664 V) was within 0.8 mV of the
channel bench's with ideal references. VREF, through a column's 400 kOhm, is
kicked by 1.2 mV by the AZ switches as AZ opens and returns within about
0.4 us, and the output 0.15 us after AZ opens still carried 6.1 mV of it. The
bench now takes the gain's baseline from the same row without light, at the
read, as the next stage sees it: 3.9499 at ff_hot_low and 3.9672 at tt
(``signoff sim signoff/levra.toml vocm_source``, extracted OTA). The held-point
figure is printed as gain_held.

41. The false operating point of failure 18 reached again by gmin stepping
--------------------------------------------------------------------------

With gmin at 1e-15 in every configuration, output_cm at ff_cold, sample 13, gave an
error of 1213 mV, with OUTP at 0.15 V and OUTN at -0.91 V, while cds_gain and offset
of the same sample were right (runs ``output_cm``, ``cds_gain`` and ``offset``, 20
samples, extracted OTA). A cds_gain run at ss_hot, sample 6, had been seen with VCMS
at -0.85 V, both outputs at -0.76 V and 5.4 mA through the supply. That sample gave
3.9676 in these runs. The operating points of the same three decks, each solved
alone for seeds 1 to 100 at ss_hot, ss_cold and ff_cold, gave one more dead draw
(output_cm at ss_hot, seed 31), with both outputs at -0.73 V and 2.2 mA flowing back
into the supply.

The state is a root of the kit's xhigh_po model, not of the circuit. The body
resistance carries the factor 1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2) with bp2 at
-0.1228, which falls to zero at 1169 V across a 135 um segment and is negative
beyond. In the dead points the segment next to an output held about 5.7 kV. It drove
current from the output into its leg, the nine segments above it returned the
current at about 640 V each, and the current left the leg midpoint, at 2.9 to 3.5 V,
through the p+ diffusions of the equalising switch and its dummies into the VDD
well. The outputs sat below VSS, fed by the n+ junctions of the cascodes and the AZ
switches.

Newton did not converge from the decks' guess, so all 228 runs at ss_hot, ss_cold,
ff_cold and tt found their operating point by dynamic gmin stepping, which starts
from zero on every node. A ``.nodeset`` holds only during the first step, with 1 mS
on every node, so the guess of failure 18 sets almost nothing. Most steps that had
to be retried fell between 1e-8 and 1e-6 S, and the draw at ss_hot already sat in
the false state with a fixed shunt of 1e-8 S on every node. Which draw lands there
follows from details such as the extra nodes of a bench's measure lines, which is
why one bench of three failed at ff_cold. Two other starts were tried and left dead
draws. Steps of at most a factor of two (``gminfactor=2``) put ss_hot, seed 87, in
the mirrored state, with the outputs at 2.40 V and the leg nodes at -5.8 kV, and a
guess on the bias rails and the error amplifier as well left output_cm at ff_cold,
seed 13, unchanged.

The channel fixture and the VOCM source bench now hold the detector through the
whole operating point. Bench switches tie both outputs, both leg midpoints and the
sensed node to VOCM through 1 kOhm during every gmin step, and open 0.2 us before
the pre-phase ends. The same operating points of 900 draws then gave none dead,
against two before. In the mismatch runs at ss_hot, ss_cold and ff_cold every sample
was live, the CDS gain ranged from 3.9622 to 3.9817 and the output common mode from
0.17 to 7.98 mV, and ff_cold, sample 13, gave 3.63 mV. No node of the 228 operating
points of these runs and those at tt lay above the row rail of 3.6 V. No CDS gain
moved by more than 1e-5, no offset by more than 0.002 uV, and no live output common
mode by more than 0.043 mV (tt, sample 1). The decks whose analyses need the
gain phase's or the OTA's own operating point with nothing tied (noise, stability,
ota_servo, ota_op and cds_caps) keep the guess alone. The same check of noise
and ota_ac over seeds 1 to 40 at the three corners found one dead draw in them
(noise at ff_cold, seed 20). Their rows run no samples, so the sign-off does not
meet it; it stays in signoff/pending. These runs were made with the row timing
of before entry 40; ``make mismatch`` with today's timing and the hold gives every
sample live too (section 4 of the datasheet).

42. A noise estimate with the diffusion held, and two conditions left unstated
------------------------------------------------------------------------------

The noise deck took its operating point with RST high, so the reset device held
the floating diffusion and the follower's gate sat at AC ground, while in a row
the diffusion floats from RST's fall through both samples. Its comment took the
held diffusion to make the estimate high; it made it low. At ss_hot, 105 C,
extracted OTA, the gain phase gave 141.5 uV held and 181.9 uV floating. The deck
now runs its transient first, with the diffusion released at 0.5 us, then turns
RST off and holds the diffusion for the DC point only through a noiseless 1 GH
inductor at the level that the transient reached (1.47 V at ss_hot, against
1.62 V under the reset device). 1 TH gave the same figure within 0.1 uV. In the
transient the hold's branch is 1 nH and 1e15 Ohm and carries at most 0.15 fA.
The row's figure is now the specification's estimate, .noise plus kT/C, 287.0 to
289.7 uV. The sum with the leakage's shot noise is printed as
column_noise_leak_uv and gates nothing: 386.0 to 398.8 uV with the OTA
extracted, and 401.3 uV at ff_cold with its schematic (``signoff sim`` of
``noise``, five corners at 105 C).

The datasheet's settling to 0.1 % by the read held only with VREF driven
stiffly. Plain ngspice runs of copies of the ``vocm_source`` deck, a full-scale
row run on to 10.5 us, put the read at tt 1.47 mV below the output at 10.5 us
with VREF through 400 kOhm and 50 fF, against 0.30 mV through 1 kOhm, and at
ss_cold 1.90 against 0.27 mV; at ss_hot the read sat 2.8 mV below that of the
1 kOhm source. Cs_ref's charge pulled VREF 52 mV (tt) and 58 mV (ss_cold) below
0.8 V. Copies of the ``dark`` deck with VOCM and VREF through 400 kOhm and
50 fF drifted 0.49 mV/us at ss_cold (0.025 through 1 kOhm) and read 1.09 mV at
ff_cold (0.15 mV); at ss_cold the read was 0.25 mV (0.27 mV). The datasheet now
names the stiff VREF in section 5 and the 400 kOhm case in sections 4, 5 and
7.1.

The load on each output had a typical of 1 pF and no minimum, but the
common-mode loop relies on it: a copy of the ``stability`` deck at ss_cold with
the 1 pF loads taken out left a common-mode margin of 27.2 deg in the gain phase,
against 59.1 deg. The datasheet and README now give 1 pF as the least load.
