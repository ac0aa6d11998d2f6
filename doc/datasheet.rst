.. =============================================================================
.. datasheet.rst  Levra column readout channel datasheet
.. =============================================================================

Levra column readout channel
============================

1. Description
--------------

Levra is a column readout channel for a 4T-pixel image sensor on the SkyWater
SKY130 process (sky130A PDK). It samples the pixel's reset and signal levels
on the column line and gives their difference, amplified by 4, as a
differential output, at a 10 us row time and a power of 102 uW at typical.

The column line is loaded by a 3 uA NMOS cascode current source. A
switched-capacitor correlated double sampling (CDS) amplifier stores the reset
level and the amplifier offset on its sampling capacitors Cs during auto-zero
(AZ), and moves the signal charge onto its feedback capacitors Cf when AZ
opens. The second sampling capacitor holds VOCM, so the single-ended column
signal becomes a differential output. The amplifier is a fully differential
folded-cascode OTA with an lvt PMOS input pair. Its output common mode is held
by continuous-time feedback. A res_xhigh_po detector with MIM bypass
capacitors averages the two outputs, and a differential-pair error amplifier
compares the average with VOCM and steers half of the folding sinks. The
detector is equalised in every AZ phase. A TEST_EN pin switches the CDS inputs
from the column and VOCM to two test pins, so that a production tester can
check the gain of every column with a known differential step and no light.

The channel is placed once under every column pair, so its shared pins are
specified for an array (section 7). VOCM reaches the error amplifier through a
per-column low-pass, and the reference side's Cs samples a pin of its own,
VREF, so that the signal charge of thousands of columns never reaches the
common-mode reference. A clamp holds the column during the reset sample, so a
pixel flooded with light still reads full scale. The OTA's auto-zero clocks
swing to a rail that is held through the gain phase, which keeps supply ripple
off the detector.

The channel and its pixel are shown below. The pixel and its photodiode are
outside the channel.

::

               pixel              CDS network                    OTA with CMFB
            +----------+      +-------------------+      +--------------------------+
    PD -----| TX  RST  |      | COL   --+         |      |  folded cascode          |
            | FD  lvt  |-COL->|  or    +-||- Cs   |-INN->|  lvt PMOS pair           |--> OUTP
            | follower |  |   | TESTP --+   Cf    |      |                          |
            |   SEL    |  |   | VREF  --+   AZ    |-INP->|  res_xhigh_po detector,  |--> OUTN
            +----------+  |   |  or    +-||- Cs   |      |  MIM bypass, error amp   |
              VDD_PIX     |   | TESTN --+         |      |  steering half the sinks |
                          |   +-------------------+      +--------------------------+
           column source, |             ^ TEST_EN, AZ     ^ VOCM via    ^      ^ AZ driver,
        clamp while AZ    |                                low-pass    |        held rail
                      (3 uA)            IBIAS --> bias generator -------+

2. Pins
-------

The channel's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Pin
     - Direction
     - Level
     - Function
   * - COL
     - inout
     - 0.71 to 1.07 V at reset, 250 mV swing
     - column line from the pixels, loaded by the 3 uA column source
   * - TESTP, TESTN
     - input
     - VOCM, stepped by 125 mV each
     - test step, used when TEST_EN is high
   * - TEST_EN
     - input
     - VSS or VDD
     - selects the test pins instead of COL and VREF, changed only while AZ
       is high; a 65 nA pull-down makes an open pin select the pixel
   * - AZ
     - input
     - VSS or VDD
     - auto-zero phase, high during the reset sample
   * - VOCM
     - input
     - 0.8 V
     - output common-mode reference, to the error amplifier through a
       low-pass of about 300 kHz
   * - VREF
     - input
     - 0.8 V
     - sample level of the reference side's Cs in pixel mode
   * - IBIAS
     - input
     - 1 uA into the pin
     - bias current of every source, sink and cascode
   * - OUTP, OUTN
     - output
     - VOCM +- 0.5 V
     - differential output, loaded by at least 1 pF per side
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply and ground

The pixel's reset and follower drains sit on the pixel array's own supply,
VDD_PIX, at the level of VDD. The channel draws nothing from it, but the power
figures of section 4 count the column current that it supplies.

3. Operating conditions
-----------------------

The channel is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - VOCM
     -
     - 0.80
     -
     - V
   * - IBIAS
     - 0.8
     - 1.0
     - 1.05
     - uA
   * - Pixel row rail (RST and SEL high level)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Load on each output
     - 1
     - 1
     -
     - pF
   * - Column line wire load
     -
     - 2
     -
     - pF
   * - Row time
     -
     - 10
     -
     - us

Every figure of section 4 is taken at the five corners below. The first four
are the corners of the specification. The fifth (ff_hot_low) crosses the
ranges, and is kept because the AZ switches leaked there before their pfets
were lengthened. Clocks and test pins are driven through 1 kOhm with 5 ns
edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - Row rail (V)
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
     - 3.3
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - 3.0
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
     - 3.0
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 3.6
   * - ff_hot_low
     - ff
     - 1.62
     - 105
     - low
     - 3.0

The bias current was also run at 0.8 and 1.05 uA at every corner
(``make bias``), and every figure held its limit at both ends (section 7.4).

4. Electrical characteristics
-----------------------------

The characteristics over the five corners are given below, with the minimum
and maximum over the corners and the typical value at tt. The OTA is simulated
from its extracted layout (Magic's netlist with the detector legs' edge
capacitance added), and every other block from its schematic with estimated
wire loads. The run column names the bench of ``signoff/levra.toml`` that
printed the figure. Every figure is from the sign-off run
(``signoff run signoff/levra.toml``) and the logs of its benches, except the
OTA's gain at the swing ends and its unity-gain frequency. Those come from an
earlier ``signoff sim`` of ``ota_ac`` over the five corners, whose deck holds
the OTA and bias generator alone and whose DC gain the sign-off run repeats
exactly.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 14 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
     - Run
   * - CDS gain, test input to output, 1 V output step, untrimmed
     - 3.9539 (ff_hot_low)
     - 3.9724
     - 3.9774 (ss_cold)
     - V/V
     - 3.94 to 4.06
     - extracted OTA
     - ``cds_gain``
   * - Channel gain, pixel to output, full scale
     - 3.9529 (ff_hot_low)
     - 3.9684
     - 3.9744 (ss_cold)
     - V/V
     - 3.94 to 4.06
     - extracted OTA
     - ``channel``
   * - Channel gain, pixel to output, 10 % of full scale
     - 3.941 (ff_cold)
     - 3.947
     - 3.971 (ff_hot_low)
     - V/V
     -
     - extracted OTA
     - ``channel``
   * - OTA DC gain, outputs at VOCM
     - 56.6 (ff_hot_low)
     - 60.4
     - 62.0 (ss_cold)
     - dB
     - at least 55
     - extracted OTA
     - ``ota_ac``
   * - OTA DC gain, each output 0.5 V from VOCM
     - 42.2 (ss_hot)
     - 52.8
     - 56.5 (ss_cold)
     - dB
     -
     - extracted OTA
     - ``ota_ac``
   * - OTA unity-gain frequency, open loop
     - 12.3 (ff_hot_low)
     - 14.7
     - 16.6 (ff_cold)
     - MHz
     -
     - extracted OTA
     - ``ota_ac``
   * - Settling to 0.1 % of a 1 V output step
     - 1.26 (ff_cold)
     - 1.43
     - 1.63 (ss_hot)
     - us
     - at most 2
     - extracted OTA
     - ``settling``
   * - Phase margin, differential loop
     - 83.2 (ss_cold)
     - 85.8
     - 87.6 (ff_cold)
     - deg
     - at least 60
     - extracted OTA
     - ``stability``
   * - Phase margin, common-mode loop
     - 59.1 (ss_cold)
     - 61.1
     - 66.8 (ff_hot_low)
     - deg
     - at least 45
     - extracted OTA
     - ``stability``
   * - Output common mode from VOCM over a 1 V differential swing
     - 0.28 (ss_cold)
     - 0.52
     - 0.59 (ff_cold)
     - mV
     - at most 30
     - extracted OTA
     - ``output_cm``
   * - Column-referred noise at 105 C, estimate from .noise plus kT/C
     - 287.0 (ss_cold, ss_hot)
     - 288.6
     - 289.7 (ff_cold)
     - uV rms
     - at most 400
     - extracted OTA
     - ``noise``
   * - Column-referred noise at 105 C, the estimate with the diffusion's
       leakage added
     - 386.0 (ss_cold, ss_hot)
     - 392.7
     - 398.8 (ff_cold)
     - uV rms
     -
     - extracted OTA
     - ``noise``
   * - the diffusion's leakage term, 36 electrons in 2.7 us at 105 C
     - 258 (ss_cold, ss_hot)
     - 266
     - 274 (ff_cold)
     - uV rms
     -
     - extracted OTA
     - ``noise``
   * - Dark output at the read, magnitude
     - 0.15 (ff_cold)
     - 0.35
     - 6.36 (ff_hot_low)
     - mV
     - at most 10
     - extracted OTA
     - ``dark``
   * - Dark output drift after the read
     - 0.025 (ss_cold)
     - 0.038
     - 2.37 (ff_hot_low)
     - mV/us
     -
     - extracted OTA
     - ``dark``
   * - Supply power with the column source, tt only
     -
     - 101.9
     -
     - uW
     - at most 110
     - extracted OTA
     - ``power``
   * - Start-up, output common mode within 30 mV of VOCM
     - 1.85 (ff_hot_low)
     - 2.10
     - 3.05 (ss_cold)
     - us
     - at most 10
     - extracted OTA
     - ``startup``
   * - Channel gain, VOCM and VREF each through 400 kOhm and 50 fF
     - 3.9499 (ff_hot_low)
     - 3.9672
     - 3.9714 (ss_cold)
     - V/V
     - 3.94 to 4.06
     - extracted OTA
     - ``vocm_source``
   * - VOCM excursion at the pin from the end of AZ to the read
     - 0.11 (ss_hot)
     - 0.19
     - 0.31 (ff_cold)
     - mV
     - at most 1
     - extracted OTA
     - ``vocm_source``
   * - Lowest input conductance of the VOCM pin, 10 kHz to 100 MHz
     - 0.00076 (ff_cold)
     - 0.0012
     - 0.0017 (ss_hot)
     - uS
     - above 0
     - extracted OTA
     - ``vocm_source``
   * - Output at the read, 5 to 100 times full-scale charge in the reset
       sample
     - 1.386 (ss_hot)
     - 1.659
     - 1.822 (ff_cold)
     - V
     - at least 1.0
     - extracted OTA
     - ``overexposure``
   * - Output common mode per volt of VDD at 100 kHz, zero output
     - 13.4 (ss_cold)
     - 18.8
     - 26.8 (ff_hot_low)
     - mV/V
     - at most 20
     - extracted OTA
     - ``supply``
   * - Channel gain with TEST_EN open, tt only
     -
     - 3.9684
     -
     - V/V
     - 3.94 to 4.06
     - extracted OTA
     - ``channel``
   * - CDS gain of the channel model, test input
     - 3.9562 (ff_hot_low)
     - 3.9746
     - 3.9795 (ss_cold)
     - V/V
     - 3.94 to 4.06
     - model
     - ``model``
   * - Model against the transistors on CDS gain
     - 0.0482 (ff_cold)
     - 0.0557
     - 0.0597 (ss_hot)
     - %
     - at most 0.5
     - model and extracted OTA
     - ``model``
   * - End-point INL over 256 test steps, 1 V each way
     - 0.031 (ff_cold)
     - 0.059
     - 0.233 (ss_hot)
     - LSB
     -
     - model
     - ``make linearity``

The channel model is the real-number SystemVerilog model of model/levra_channel.sv,
run in Icarus. At each corner the ``model`` bench takes its parameters from
block simulations of the extracted OTA and the CDS network (the OTA's static
transfer at nine output levels, each side's Cs/Cf and Cin/Cf, and a time
constant and slew rate fitted to the transistors' step), runs it on the
``cds_gain`` stimulus and compares it with the transistor ``cds_gain`` deck at
the same corner. The INL is that of the model, whose transfer carries the OTA's
static nonlinearity, and is given in LSB of the 256 steps.

Each phase margin is the worse of the gain phase and the AZ phase. The noise
figure is an estimate, because ngspice has no periodic noise analysis. It is
the output noise of a .noise run in the gain phase, integrated from the
double-sampling corner of 23 kHz and counted for both samples, plus the kT/C
noise that each amplifier input keeps when AZ opens, referred to the column by
the gain of 4. In the .noise run the reset device is off and the diffusion
floats, as it does from RST's fall through both samples, so the follower's gate
is not at AC ground; a noiseless inductor holds the diffusion at the level that
it reaches once released (1.47 V at ss_hot) for the DC point only. At ss_hot
the gain phase gives 182 uV (counted twice) and kT/C 127 uV, 287 uV in all
(``noise``, extracted OTA).
The column source's reference diode in the bias generator carries 48 % of the
gain phase's noise power there, the column source's three sinks 16 % and the
pixel's follower 9 %.

The shot noise of the charge that the diffusion collects from the reset sample
to the read is not removed by the double sampling either, and the next row
gives the estimate with it added. The bench takes the diffusion's leakage from
a replica of its two junctions at the held level (2.12 pA at 105 C, at every
corner within 0.1 %), counts it over the row timing's 2.7 us (36 electrons,
6.0 rms), and refers sqrt(q I t) to the column by the column's slope while the
released diffusion leaks over the same current: 258 uV at ss_hot, the largest
term, and 386 uV with the estimate. That sum gates nothing. It stays under
400 uV at every corner with the OTA extracted, by 1.2 uV at ff_cold, and
exceeds 400 uV at ff_cold with the OTA's schematic (401.3 uV, ``signoff sim``
of ``noise`` with ``--schematic``). With IBIAS at 1.05 uA it reaches 399.95 uV
at ff_cold with the OTA extracted (``make bias``). The row timing of section 5 places
the two samples as close as settling allows because of this term.

The dark output is the same leakage seen as a level: the magnitude of the
differential output at the read of a dark row, and its drift, the slope just
after the read, which a later read would add. Both are taken with VREF
through 1 kOhm. With a column's share of 400 kOhm on VREF (section 7.1) the
drift at -40 C is larger, and so is the dark output at ff_cold, because VREF is
still returning from Cs_ref's charge at the read (plain ngspice runs of copies
of the ``dark`` deck at ss_cold and ff_cold, extracted OTA, Design failures,
entry 42).

The gain with each output 0.5 V from VOCM is under the
design's budget of 55 dB at tt, ss_hot and ff_hot_low, which the design review
keeps as an open item. No limit is missed by it, because the CDS gain is set
over the whole swing.

The mismatch figures below come from the sign-off run at tt over 20 fixed
seeds. The offset row is a stretch target of the specification.

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 18 12

   * - Parameter
     - Figure
     - Unit
     - Limit
     - Run
   * - CDS gain, every sample
     - 3.9696 to 3.9749
     - V/V
     - 3.94 to 4.06
     - ``cds_gain``
   * - Output common mode from VOCM, worst sample
     - 7.5
     - mV
     - at most 30
     - ``output_cm``
   * - Output common mode from VOCM, sigma of the signed error
     - 3.1
     - mV
     -
     - ``output_cm``
   * - Column-referred offset, sigma
     - 0.59
     - mV
     - at most 3
     - ``offset``

The same seeds at ss_cold, ss_hot and ff_cold (``make mismatch``, gmin at
1e-15 and today's row timing) give CDS gains of 3.9604 (ss_hot) to 3.9802
(ss_cold), no sample dead, output common-mode sigmas of 3.1 to 3.3 mV (worst
sample 8.1 mV at ss_hot) and offset sigmas of 0.56 to 0.66 mV. The stretch target of 40 uW for power is missed at
101.9 uW.

5. Row timing
-------------

The row clocks come from the sensor's timing generator. Their times within a
row are given below. SEL and RST swing to the row rail, and AZ and TX to VDD.
TEST_EN may change only while AZ is high, and is held through the rest of the
row.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Event
     - From (us)
     - To (us)
   * - SEL high, row selected
     - 0
     - 10
   * - RST high, diffusion reset
     - 0.2
     - 1.2
   * - TX high, photodiode emptied into the diffusion in reset (shutter)
     - 0.3
     - 1.0
   * - AZ high, reset level and offset sampled
     - 0.2
     - 3.3
   * - TX high, charge transferred
     - 3.5
     - 4.0
   * - Output settled to 0.1 %, with VREF driven stiffly
     -
     - 6.0
   * - Output read by the next stage
     - 6.0
     -

The diffusion leaks from the reset sample (AZ falling) to the read, so both
are placed as close as settling allows: the reset sample 0.2 us before the
transfer, and the read 2 us (the settling row's limit) after the transfer
gate's fall, the last step of the row. The well of a pinned photodiode empties
within nanoseconds, so the transfer pulse is 0.5 us. In a sensor the shutter
pulse belongs to the row whose exposure starts; the benches give it to the
same row, so that each row's packet is that row's exposure.

The output holds the row's result from the end of the settling until AZ rises
in the next row, but a later read adds the dark output's drift of section 4,
2.37 mV/us at 105 C (ff_hot_low). With VREF through a column's share of
400 kOhm a read later than 6.0 us also adds the rest of VREF's return from
Cs_ref's charge, which moves the output on after the read (section 7.1), and
the drift at -40 C is larger. After power-up the common-mode loop settles
within 3.05 us at worst, so the first row after the supply ramp already reads
correctly (``startup``, gains of the first three rows 3.9670, 3.9741 and
3.9741 at ss_cold).

6. Test mode
------------

With TEST_EN high the bottom plate of the signal-side Cs is taken from TESTP
instead of COL, and that of the reference side from TESTN instead of VREF, so
the column plays no part. Both test pins are held at VOCM while AZ is high,
and then step in opposite directions, so the amplifier's input common mode
stays put and the output moves by about 1 V. The gain of the column is the
output step over the input step, (out_read - out_held) / (in_held - in_read),
where held and read are the differential levels at the two sample times below.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Quantity
     - Value
   * - TESTP and TESTN while AZ is high
     - VOCM (0.8 V)
   * - Step, at 3.5 us of the row, 5 ns edge
     - TESTP down 125 mV, TESTN up 125 mV
   * - Held sample
     - 3.45 us
   * - Read sample
     - 6.0 us
   * - Output step
     - 0.989 to 0.995 V
   * - Gain
     - 3.94 to 4.06 (3.9550 to 3.9788 simulated)

The figures are those of ``cds_gain`` in section 4. A slow ramp of the test
pins over plus and minus 125 mV sweeps the output over plus and minus 1 V,
which is how the output common mode of section 4 is measured (``output_cm``).

7. Use in an array
------------------

A sensor places one channel under every column pair, and every pin but COL,
OUTP and OUTN is shared by all of them. The figures of this section come from
``signoff run signoff/levra.toml`` with the OTA extracted, except where a run of
its own is named.

7.1 References
~~~~~~~~~~~~~~

VOCM sets the output common mode. It drives only the error amplifier's
reference input, through a per-column low-pass of 1.1 MOhm of xhigh_po and
0.5 pF of MIM, so the pin carries almost no charge. VREF is the sample level of
the reference side's Cs in pixel mode. It carries that capacitor's charge,
which is drawn while AZ is high and returned as the input common mode moves in
the gain phase. The two pins must be separate nets in the array, because the
signal charge on a shared common-mode reference closes a loop through the
common-mode feedback. Both are held at 0.8 V. The loads and charges below are
those of one column (``vocm_source``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - VOCM
     - VREF
   * - Load at 10 kHz, pixel mode
     - 0.47 to 0.60 pF
     - 0.91 to 1.19 pF with AZ high, 0.57 to 0.74 pF in the gain phase
   * - Load at 10 kHz, test mode
     - 0.47 to 0.60 pF
     - 5 fF
   * - Charge a full-scale row
     - under 0.05 fC
     - 80 to 113 fC drawn with AZ high and returned in the gain phase
   * - Low-pass corner to the error amplifier
     - 220 kHz (ss_hot) to 384 kHz (ff_cold)
     -
   * - Lowest input conductance, 10 kHz to 100 MHz, both modes and phases
     - 0.00076 uS (ff_cold), positive at every corner
     - positive at every corner
   * - Source impedance a column may see
     - 40 MOhm tried, gain and excursion within limits
     - at most 400 kOhm with 50 fF

The benches feed each pin through 400 kOhm with 50 fF to ground, a column's
share of 100 Ohm and 200 pF across 4000 columns. VOCM then moves by at most
0.31 mV between the end of AZ and the read, and the channel gain stays within
its limit at every corner (section 4). The gain is taken over the same row
without light, because VREF returns from the AZ switches' kick of 1.2 mV within
about 0.4 us, so the output 0.15 us after AZ opens still carries it (6.1 mV at
ff_hot_low) while the read does not; the held-point gain, printed as gain_held,
is 3.9226 at ff_hot_low against 3.9499 over the dark row.

With VREF through 400 kOhm and 50 fF a column, the output of a full-scale row
is still more than 0.1 % from its final value at the read at tt, ss_cold and
ss_hot, and moves on after it. The channel gain of section 4 taken with that
source (``vocm_source``) includes this error. The comparison comes from plain
ngspice runs of copies of the ``vocm_source`` deck with VREF through 400 kOhm
and through 1 kOhm, run on to 10.5 us, extracted OTA (Design failures,
entry 42).

Larger source resistors were tried in the same bench (``signoff sim`` of
``vocm_source`` with ``--at rshare=...`` and ``rshare_ref=...``, extracted OTA,
on the channel before its clamp and held rail were added). VOCM through 4 and
40 MOhm a column kept the gain and the excursion within their limits at tt
(3.978, at most 0.31 mV), and 40 MOhm kept the gain at ss_hot (3.9638) and
ff_hot_low (3.9443). VREF through 1 MOhm kept the gain at ff_hot_low (3.9522)
but left the read 9 mV off, and through 4 MOhm failed (3.785 at tt), so VREF
needs a source of 100 Ohm or less across 4000 columns.

7.2 Overexposure
~~~~~~~~~~~~~~~~

A pixel that collects charge during the reset sample pulls the column down
before AZ ends, and without a clamp a flooded pixel reads black. An nfet_01v8
from VDD to COL holds the column up while AZ is high. Its gate sits at a clamp
level that the bias generator makes from a replica column, a follower like the
pixel's with its gate a quarter of VDD below VDD, so the clamp follows the
column's normal reset level over the corners. It is off while AZ is low, so a
signal level is never clipped. The table gives the clamp's spare, the normal
reset level less the column level at which the clamp carries 1 % of the column
current (``pixel``), and the output at the read with 5 to 100 times full-scale
charge arriving from RST falling to AZ falling (``overexposure``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp spare (mV)
     - Column at the end of AZ, 10 to 100 times (V)
     - Output at the read, worst (V)
   * - tt
     - 188
     - 0.561
     - 1.659
   * - ss_cold
     - 170
     - 0.401 to 0.594
     - 1.453
   * - ss_hot
     - 168
     - 0.400
     - 1.386
   * - ff_cold
     - 216
     - 0.706
     - 1.822
   * - ff_hot_low
     - 142
     - 0.479
     - 1.444

The output of a flooded pixel reads above full scale at every corner. The
clamp's replica assumes that VDD_PIX is at the level of VDD. A pixel supply
lower than VDD shrinks the spare by the same amount.

7.3 Supplies
~~~~~~~~~~~~

The pixel's drains sit on VDD_PIX, which no part of the channel uses, so the
column is free of VDD ripple. The OTA's auto-zero clocks swing to a rail that
is refreshed from VDD while AZ is high and held on a 4 pF MOS reservoir through
the gain phase, which keeps VDD ripple off the detector's dummy switches. The
table gives the rejection of 100 kHz ripple on VDD in test mode with the test
pins at VOCM (``supply``). The first two columns are AC runs in the gain phase
at zero output, the next two the same at a 1 V differential output, and the
last the output at the read of a clocked row, at the worst phase of the ripple.
Ripple on VDD_PIX moves the output common mode at the read by at most
0.012 mV/V (ss_cold), and the differential output by less than the runs resolve
(0.1 uV for 50 mV of ripple), in test mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (mV/V)
     - Differential (dB)
     - Common mode, full scale (mV/V)
     - Differential, full scale (dB)
     - Common mode at the read (mV/V)
   * - tt
     - 18.8
     - 54.4
     - 18.6
     - 52.2
     - 30.4
   * - ss_cold
     - 13.4
     - 55.5
     - 13.1
     - 46.6
     - 20.6
   * - ss_hot
     - 17.4
     - 55.6
     - 14.5
     - 40.0
     - 26.9
   * - ff_cold
     - 19.4
     - 53.2
     - 19.5
     - 50.6
     - 32.8
   * - ff_hot_low
     - 26.8
     - 53.3
     - 23.1
     - 39.4
     - 44.2

The common-mode figure at zero output is held at 20 mV/V and is missed at
ff_hot_low. A hand-edited copy of the supply deck with an ideal quiet rail for
the OTA's auto-zero clocks still gave 25.2 mV/V there, so the rest enters
inside the drawn OTA, whose equalising pfets have their wells on VDD, and the
OTA drawn as a column strip must remove it. The differential rejection at zero
output measures the drawn OTA's asymmetry alone (the schematic OTA gives
148.6 dB at tt, ``supply`` with ``--schematic``), and is under the design's
80 dB for the same reason.

7.4 Bias current and test enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

IBIAS is shared by the columns through a reference that has a tolerance. Every
row of section 4 but the supply row at ff_hot_low, which misses at the nominal
bias too, holds with IBIAS from 0.8 to 1.05 uA at every corner (``make bias``,
extracted OTA). Power at tt scales with the bias current and is
107.1 uW at 1.05 uA, so the limit of 110 uW is reached near 1.08 uA. At
0.8 uA settling at ss_hot is 1.92 us, the VOCM-source gain at ff_hot_low
3.9457, and start-up at ss_cold 3.99 us. The design review gives the figures
closest to their limits.

TEST_EN is pulled to VSS by a sink of about 65 nA from the column source's
gate, so an open pin selects the pixel (``channel``, gain 3.9684 at tt with
TEST_EN open) and a tester that drives it high sees about 65 nA a column. It
may change only while AZ is high.

8. Typical curves
-----------------

The curves are drawn by ``python3 doc/plots.py``, which runs each bench with
``signoff sim`` and reads what it wrote.

.. figure:: settling.png

   Differential output after the 1 V test step at tt, ss_cold, ss_hot and
   ff_cold, and its difference from the final value (doc/plots.py,
   ``signoff sim`` settling, extracted OTA).

.. figure:: ota_gain.png

   Open-loop differential gain of the OTA and the return ratios of the
   channel's differential and common-mode loops in the gain phase, at tt
   (doc/plots.py, ``signoff sim`` ota_ac and stability, extracted OTA).

.. figure:: output_cm.png

   Output common mode from VOCM against the differential output over the test
   ramp at tt (doc/plots.py, ``signoff sim`` output_cm, extracted OTA). The
   part at zero output is the settling after AZ opens.

.. figure:: noise.png

   Differential output noise density in the gain phase at tt and 105 C, with
   the diffusion floating, and the column-referred estimate, .noise plus kT/C
   without the leakage term (doc/plots.py, ``signoff sim`` noise, extracted
   OTA). The estimate comes from .noise, because ngspice has no
   periodic noise analysis.

.. figure:: linearity.png

   CDS transfer at tt over 256 test steps, and its end-point INL at the five
   corners, from the channel model (doc/plots.py, ``make linearity``, model).

9. Layout
---------

The OTA with its detector, bypass capacitors, equalising switches and error
amplifier is drawn by a klayout.db script and measures 175.8 by 178.9 um
(31,460 um2). The detector legs stand as a mirror pair on the left, each of 20
segments of xhigh_po 0.35 by 135 um, with grounded dummy segments between and
beside them, a bypass pair at each side and the equalising switches below. The
transistors form one column from VDD to VSS, ordered as in the schematic. The
drawn OTA is clean in the kit's KLayout DRC deck and in Magic's full rules,
matches its schematic in LVS, and has a DC gain of 59.2 to 62.0 dB over the
four corners of its own configuration (``signoff run signoff/ota.toml``,
``ota_ac``, extracted).

The matched groups are arranged as given below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Group
     - Arrangement
   * - Input pair, four units a side
     - common centroid in two rows, own n-well tied to the tail
   * - Error amplifier pair, two units a side
     - common centroid in one row, own n-well tied to its tail
   * - Cascodes
     - fingers of at least 10 um, in the schematic's width bin
   * - Detector legs
     - two blocks of 20 straight segments, mirrored, dummies between and outside
   * - Switches, dummies and bypass units
     - mirrored with the legs, VCMS on the outer track of every switch row

.. figure:: ../layout/levra_ota.png
   :width: 60 %

   The OTA layout, drawn by layout/levra_ota.py (``make layout-picture``).
