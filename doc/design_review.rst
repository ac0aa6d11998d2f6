.. =============================================================================
.. design_review.rst  Findings of the plan's review and their runs
.. =============================================================================

Design review
=============

1. Scope
--------

The plan of the channel was reviewed before design work, against the
specification and the locked limits, by working concrete cases through it at
the worst corner. A second reading of the plan later added one case on the
detector legs, and a third the OTA layout and the channel model. Each finding
is listed below with the run that now covers it. Every figure names the bench
and corner of the ``signoff sim`` run that printed it (``make review`` and the
targets of section 5). The OTA is simulated from its extracted layout, and every
other block from its schematic with estimated wire loads, except where a figure
says schematic (the ``ota_op`` probes, and the first cut's figures that a row
quotes as the case before its fix). The corners are those of the specification
(tt, ss_cold, ss_hot and ff_cold) and ff_hot_low (ff, 1.62 V, 105 C).

2. Findings
-----------

The findings, their fixes and the runs that cover them are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - After power-up the charge that VCMS lacks sits on the bypass capacitors
       and drains through the legs in 20 to 40 us, so the output common mode
       stays high for several rows.
     - Blocking
     - Equalising transmission gates tie each leg's output end and midpoint to
       VCMS in every AZ phase. Half-length dummies on the opposite phase cancel
       their channel charge (section 3).
     - ``startup``: settle_us 1.76 (tt), 2.65 (ss_cold), 2.10 (ss_hot), 1.63
       (ff_cold) against 10 us. Rows 1 to 3 at ss_cold have gains of 3.9769,
       3.9773 and 3.9773.
   * - R2
     - Regular-Vt switches at a 0.8 V node lose their gate drive at ss_cold,
       and the Cs- switch carries signal charge in pixel mode.
     - Serious
     - Every CDS switch is an lvt transmission gate, sized for at most 50 kOhm
       from 0.3 to 1.3 V with a 3-sigma threshold shift.
     - ``switch``: worst on-resistance 6.29 (tt), 29.2 (ss_cold), 10.2
       (ss_hot), 3.63 kOhm (ff_cold), with the longer pfet of D1.
       ``settling`` at ss_cold with TESTN at VOCM: 1.33 us. ``lag`` at
       ss_cold: 0.24 mV at the column.
   * - R3
     - An nfet_01v8 select device saturates and acts as a second follower, so
       the first part of the diffusion swing gives no output.
     - Serious
     - SEL is an nfet_g5v0d10v5 on the 3.3 V row rail, in triode.
     - ``pixel``: slope over the first 20 mV against mid-range 1.0065 (tt) and
       1.0087 (ss_cold). ``channel`` at 10 % of full scale: gain 3.9723 (tt),
       3.9766 (ss_cold).
   * - R4
     - At ss_hot the knee of each stack device and the cascode output
       resistance degrade, so the gain falls at mid-swing and more at the
       swing ends.
     - Serious
     - Long cascodes, and budgets of 58 dB at mid-swing and 55 dB at the swing
       ends at ss_hot.
     - ``ota_ac``: 60.4 (tt), 62.0 (ss_cold), 60.6 (ss_hot), 59.2 dB (ff_cold)
       at VOCM. With each output 0.5 V from VOCM: 52.8 (tt), 56.5 (ss_cold),
       42.2 (ss_hot), 55.6 dB (ff_cold), under the 55 dB budget at tt and
       ss_hot, so this stays open (section 6). ``cds_gain`` at ss_hot: 3.9667.
   * - R5
     - In AZ the feedback factor is 1 and the AZ switch adds a pole inside the
       loop, and no bench probed that phase.
     - Serious
     - The stability bench probes both loops in both phases and prints the
       worse margin of each.
     - ``stability``, AZ phase: differential 85.9 (tt), 83.2 (ss_cold), 84.2
       (ss_hot), 87.9 deg (ff_cold); common mode 75.7, 82.7, 82.4 and
       68.9 deg.
   * - R6
     - The PMOS pairs at 0.8 V leave little tail headroom at ss_cold, and a
       quarter of the sinks gave a weak common-mode loop.
     - Minor
     - Both pairs at L = 0.35 um with single-device tails, and the error
       amplifier steers half the sinks.
     - ``ota_op`` at ss_cold (schematic): tail Vds - Vdsat 270 mV (gain
       phase) and 270 mV (AZ), error amplifier tail 312 mV. ``output_cm`` at
       ss_cold: 0.33 mV.
   * - R7
     - The lvt pair cannot reach the planned gm, and its capacitance lowers
       the feedback factor.
     - Minor
     - Budgets restated with gm of about 100 uS at ss_hot and a feedback
       factor of 0.16.
     - ``ota_op`` (schematic): pair gm 186 uS and Cgg 72 fF (ss_cold), 147 uS
       and 81 fF (ss_hot). ``cds_gain`` at ss_hot 3.9667, ``settling`` at
       ss_hot 1.64 us.
   * - R8
     - The legs were sized with the drawn width, not the narrowed one, and the
       line's own RC adds a settling tail.
     - Minor
     - Legs sized with the narrowed width, capacitance spread along 20
       segments.
     - ``ota_ac`` at ss_hot: 60.6 dB. ``settling`` at ss_hot: 1.64 us.
   * - C1
     - The leg budget of 220 fF counts the area capacitance alone. The edges
       of a 0.35 um line add two to three times as much, and at ss_hot the
       legs' slow current then holds the output outside 1 mV for about 3.5 us.
     - Serious
     - Each segment carries its two edges (0.05 fF/um each) as wire loads
       beside the kit's area capacitance. Legs and OTA currents were scaled by
       1.5 together: 20 segments of 180 um (about 27 MOhm) and a 15 uA tail.
     - First cut, schematic: ``settling`` at ss_hot 1.81 us with the edges,
       0.81 us with them removed from a copy of the OTA; ``power`` at tt
       78.4 uW. L1 later found these edges low.
   * - L1
     - The first cut's edge loads (18 fF a segment, fixed) were below Magic's
       poly perimeter value and ignored the kit's 19 % rise at cap high. With
       the true edges settling at ss_hot was 2.07 us.
     - Blocking
     - The schematic's edge loads were scaled with sw_fox_poly_cap, and the
       OTA's unit current raised by 4/3 with the leg segments shortened from
       180 to 135 um. The project's extraction writes the edges at the
       cap-high value, 0.0658 fF/um an edge, at every corner.
     - ``settling`` at ss_hot: 2.07 us before, 1.48 us after on the
       schematic, 1.64 us on the extracted OTA (worst corner).
   * - L2
     - A small-signal gain at one point cannot make the channel model agree
       with the transistors within 0.5 %.
     - Blocking
     - The model takes the OTA's static transfer at nine output levels from
       -1 to +1 V, interpolated, from the ``ota_ac`` servo.
     - ``model`` at every corner, extracted OTA: 0.0125 % (ss_hot) to
       0.031 % (ff_hot_low) against 0.5 %.
   * - L3
     - Device probes fail on an extracted netlist, so the OTA gain rows would
       lose their figure once the layout key is set.
     - Serious
     - ``ota_ac`` reads node voltages only. The probes moved to the design
       deck ``ota_op``, run with ``--schematic`` by ``make review``.
     - ``ota_ac`` on the extracted OTA: 56.6 dB at ff_hot_low (row
       ota_gain) and 59.2 dB at ff_cold (row ota_gain_drawn).
   * - L4
     - A slip inside the drawn OTA planted in the schematic alone never
       reaches the simulated netlist.
     - Serious
     - The planted fault crosses the error amplifier's inputs in the
       schematic and the layout script alike, and its build redraws and
       re-extracts the OTA.
     - Fault entry on output_cm in signoff/levra.toml, caught.
   * - L5
     - The feedback-capacitor fault cannot show that the model moves unless
       the model keeps each side's Cs/Cf.
     - Serious
     - The model keeps each side's ratios, and a second fault entry fails
       the project's row model_gain.
     - Fault entries cf_two_units and cf_two_units_model in
       signoff/levra.toml, both caught: 2.730 to 2.740 on the transistors
       (``cds_gain``) and 2.727 to 2.737 in the model (``model``) over the
       five corners.

3. Finding added during design
------------------------------

When AZ opens, the channel charge of the equalising switches of R1 lands on the
bypass capacitors and the leg midpoints. The loop then holds VCMS at VOCM by
moving both outputs, by about 36 mV at tt, which missed the output common-mode
limit of 30 mV. Half-length dummies of both types now sit on the detector side
of every equalising switch, and ``output_cm`` gives 0.38 (tt), 0.33 (ss_cold),
0.63 (ss_hot) and 0.87 mV (ff_cold).

4. Findings added after drawing
-------------------------------

Three more cases were found once the OTA was drawn and the crossings were run.
Each is described with its cause in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - D1
     - At ff, 1.62 V and 105 C the minimum-length lvt pfet of the open AZ
       switch leaks 0.43 nA into the OTA input and drains Cf, so the CDS
       gain was 3.912 and settling never met 1 mV.
     - Serious
     - Every transmission gate has a pfet of w = 4, l = 1 um. The crossing
       is kept as the corner ff_hot_low of the channel.
     - ``cds_gain`` at ff_hot_low: 3.955. ``settling``: 1.51 us.
       ``switch`` at ss_cold: 29.2 kOhm at worst.
   * - D2
     - The first drawn detector was not symmetric and its cascodes were drawn
       in another width bin, so the output common mode followed the output
       swing by up to 5.0 mV at tt.
     - Minor
     - The detector, its switches and bypass units form a mirror pair, and
       the cascodes are drawn in fingers of the schematic's bin.
     - ``output_cm``: 0.38 (tt) to 0.87 mV (ff_cold), extracted.
   * - D3
     - The common-mode loop's own offset had an expected sigma of about
       6 mV, set by the error amplifier pair (46 % of the variance) and the
       single reference devices of the fixed sinks (31 %).
     - Serious
     - Error amplifier pair of w = 100, l = 0.35 um a device, and every
       device of the sink reference four copies of its unit.
     - ``output_cm`` over 20 seeds: sigma of 2.9 to 3.2 mV at every corner
       (section 5).

5. Runs outside CI
------------------

The runs below were made once with the OTA extracted (``make mismatch``,
``make crossings`` and ``make bias``), each a ``signoff sim`` of the benches
named, and their logs are in build/review. The sigma of the output common mode
is taken of the signed error over 20 fixed seeds, the larger of the sigmas of
its highest and of its lowest value over the swing.

The mismatch runs at the corners other than tt are given below. They were run
on the channel before its array pins, clamp and held rail were added (section
7), and the tt row is that of today's sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - CDS gain, 20 seeds
     - Output common mode, worst
     - Output common mode, sigma
     - Offset sigma
   * - tt (sign-off run)
     - 3.9707 to 3.9767
     - 7.44 mV
     - 3.1 mV
     - 0.59 mV
   * - ss_cold
     - 3.9767 to 3.9811
     - 6.60 mV
     - 3.0 mV
     - 0.79 mV
   * - ss_hot
     - 3.9632 to 3.9699
     - 7.09 mV
     - 3.1 mV
     - 0.78 mV
   * - ff_cold
     - 3.9689 to 3.9752
     - 6.95 mV
     - 3.2 mV
     - 0.92 mV

A first run at ss_hot lost sample 17 to a false operating point of the xhigh_po
model (output common mode 1.56 V off), and one at ff_cold stopped at sample 13
with an overflow in the same model. Both samples pass since the benches start
from a guess at VOCM (failure 18).

The crossings of the ranges were run with each block's shortest bench. Slow and
cold is the corner ss_cold of the sign-off, and fast and hot at low supply
(ff_hot_low) became a sign-off corner after it found D1. The passives against
the transistors are ss devices at 1.62 V and 105 C with res and cap low
(ss_rc_low), and ff devices at 1.98 V and -40 C with res and cap high
(ff_rc_high). Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ``switch``, worst on-resistance
     - 6.70 kOhm
     - 10.2 kOhm
     - 3.63 kOhm
   * - ``ota_ac``, DC gain, at the swing ends
     - 56.6, 44.2 dB
     - 59.6, 42.1 dB
     - 60.0, 56.1 dB
   * - ``stability``, differential and common-mode margins
     - 85.2, 63.2 deg
     - 82.4, 59.1 deg
     - 89.1, 56.0 deg
   * - ``output_cm``
     - 0.52 mV
     - 0.73 mV
     - 0.78 mV
   * - ``startup``
     - 1.71 us
     - 1.98 us
     - 1.60 us
   * - ``channel``, gain
     - 3.9553
     - 3.9601
     - 3.9728

The bias current was run at 0.8 and 1.05 uA (``make bias``), at every corner,
over every bench that it moves: cds_gain, ota_ac, settling, stability,
output_cm, power, channel, startup, vocm_source, overexposure, supply, dark and
noise, with gmin at 1e-15 and today's row timing (dark and noise in a separate
``signoff sim`` of the same form, and noise once more after its operating point
was changed, failure 42). Every
row held at both ends except power at ff_cold and 1.05 uA (117.2 uW), where the
limit does not apply because it is set at tt, and supply_cm at ff_hot_low,
which misses at the nominal bias too. The supply run at ss_hot and 0.8 uA
stalled under the trapezoidal rule (failure 37) and was run again with the
bench's Gear integration. The closest figures to their limits are given below.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - 0.8 uA, worst
     - 1.05 uA, worst
   * - ``power`` at tt
     - at most 110 uW
     - 81.5 uW
     - 107.1 uW
   * - ``settling``
     - at most 2 us
     - 1.92 us (ss_hot)
     - 1.57 us (ss_hot)
   * - ``vocm_source``, gain
     - 3.94 to 4.06
     - 3.9457 (ff_hot_low)
     - 3.9504 (ff_hot_low)
   * - ``cds_gain``
     - 3.94 to 4.06
     - 3.9519 (ff_hot_low)
     - 3.9539 (ff_hot_low)
   * - ``ota_ac``, DC gain
     - at least 55 dB
     - 55.5 dB (ff_hot_low)
     - 56.8 dB (ff_hot_low)
   * - ``startup``
     - at most 10 us
     - 3.99 us (ss_cold)
     - 2.94 us (ss_cold)
   * - ``stability``, common-mode margin
     - at least 45 deg
     - 59.3 deg (ss_cold)
     - 59.0 deg (ss_cold)
   * - ``overexposure``
     - at least 1.0 V
     - 1.424 V (ss_hot)
     - 1.377 V (ss_hot)
   * - ``noise`` at 105 C, estimate
     - at most 400 uV
     - 282.0 uV (ff_cold)
     - 291.4 uV (ff_cold)
   * - ``dark``
     - at most 10 mV
     - 6.27 mV (ff_hot_low)
     - 6.35 mV (ff_hot_low)

Power at tt scales with the bias current and reaches its limit near 1.08 uA, so
every row holds from 0.8 to 1.05 uA. At 0.8 uA the VOCM-source gain at
ff_hot_low keeps 0.15 % of margin, and start-up at ss_cold takes 3.99 us
against 2.94 us.

6. Open items
-------------

The gain with each output 0.5 V from VOCM is under the plan's budget of 55 dB
at tt (52.8 dB), ss_hot (42.2 dB) and ff_hot_low (44.2 dB), with the OTA
extracted (``ota_ac``). On the first cut at ss_hot and 1.62 V the PMOS cascode of
the high output and the NMOS cascode of the low output were left with 13 mV and
20 mV above their Vdsat, while the source and sink below them kept 70 mV and
53 mV. Moving the self-cascode bias points of the generator toward the sources
(plain ngspice runs of a copy of the ``ota_ac`` deck at ss_hot) lowered the gain
at mid-swing (58.2 dB) and raised that at the ends by only 1.4 dB, so the stack
needs lower knees rather than a new split. No locked row is missed by this: the
CDS gain is 3.955 at worst (ff_hot_low). The item is in signoff/pending.

7. Third round: the channel in an array
---------------------------------------

The built channel, its drawn OTA and the plan's sections on the modes and the
column strip were reviewed a third time. The findings that the channel's own
cells could answer without touching the drawn OTA are fixed, each with a bench
that can fail. The others stay open for the part that will cover them: the dark
level (V4), the OTA's redrawing as a column strip (V3, A1 to A5, M4, M5 and
M8), and the gain setting and power-down (M1 to M3 and M6). Figures are from
``signoff run signoff/levra.toml`` with the OTA extracted, at the worst corner
unless one is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - V1
     - Fed through a column's share of a shared reference (400 kOhm and
       50 fF), VOCM oscillated at about 1.3 MHz, because Cs_ref's sampling
       charge and the error amplifier's reference shared the pin, and the
       channel gain was 3.890 at tt and 2.353 at ss_cold.
     - Blocking
     - Cs_ref samples a pin of its own, VREF, at the VOCM level, and VOCM
       reaches the error amplifier through a low-pass of 1.1 MOhm of
       xhigh_po and 0.5 pF of MIM (corner 220 to 384 kHz). The low-pass
       alone left 28 mV of ripple, and VREF alone a negative conductance at
       100 MHz (failures 23 to 25).
     - ``vocm_source``: gain 3.9499 (ff_hot_low) to 3.9714, VOCM
       excursion at most 0.31 mV (ff_cold), lowest conductance 0.00076 uS
       (ff_cold), each met at every corner. Before the fix at tt: 3.891,
       134 mV and -12.3 uS. ``stability`` in pixel
       mode through the same source: the margins of both modes and phases are 83.2 deg
       (differential) and 59.1 deg (common mode) at worst, at ss_cold.
   * - V2
     - A pixel that collects charge during the reset sample pulls the column
       down before AZ ends, so at 20 to 100 times full scale the output read
       68 to 2.6 mV.
     - Serious
     - An nfet_01v8 clamp from VDD to COL in levra_colsrc, its gate at a
       level from a replica column in the bias generator while AZ is high
       and at VSS otherwise. The clamp stays 142 to 216 mV below the normal
       reset level (``pixel``, clamp_spare_mv, run
       at the five corners outside the sign-off).
     - ``overexposure`` at 5 to 100 times full scale: at least 1.386 V at every corner
       (ss_hot). With the clamp disabled in a copy at tt, 0.069 V at 10 times
       and 0.0002 V at 100 times.
   * - V3
     - At a 1 V differential output the NMOS cascode keeps 3.6 mV of
       Vds - Vdsat at ss_hot, and the CDS gain at ff_hot_low keeps 0.38 % of
       margin.
     - Serious
     - Open, for the OTA's redrawing. The fix is inside levra_ota.
     - ``cds_gain`` and ``ota_ac`` today: CDS gain 3.9550 at ff_hot_low.
   * - V4
     - With gmin at 1e-15 the floating diffusion's leakage at 105 C gives a
       growing dark level and shot noise above the noise limit.
     - Serious
     - Every configuration simulates with gmin at 1e-15. The reset sample
       moved from 3.0 to 3.3 us and the read from 9.8 to 6.0 us, 2 us after
       the transfer gate's fall, so the diffusion leaks for 2.7 us instead of
       6.8 us. The diffusion is the smallest contacted diffusion of each of
       its two devices, and the transfer gate carries no junction on the
       photodiode. The bench photodiode became a pinned well, because the
       linear well gave up charge in every dark row (failures 38 and 39). The
       noise bench prints the estimate with the leakage's shot noise added
       beside the estimate.
     - ``dark``: 6.36 mV at ff_hot_low and 6.00 mV at ss_hot at the read,
       drifting 2.37 and 2.30 mV/us, 0.35 mV at tt; at most 10 mV at every
       corner (project row dark_level). Before, with the earlier timing and
       photodiode: 28.5 mV at ss_hot, drifting 2.30 mV/us, and 5.63 mV at
       tt. ``noise``: estimate 289.7 uV at worst (ff_cold at 105 C), at most
       400 uV; 398.8 uV with the leakage's 36 electrons (274 uV) added.
   * - V5
     - The pixel's drains sat on the channel's VDD, so VDD ripple between
       the two samples reached the column.
     - Serious
     - The pixel's reset and follower drains are on their own pin, VDD_PIX,
       with its own source in every bench.
     - ``supply``, VDD_PIX at the read in test mode: at most 0.012 mV/V on
       the common mode, and the differential part under the runs' resolution
       (114 dB floor) at every corner.
   * - V6
     - The detector's dummies on VCMS, gated by AZB at VDD in the gain phase,
       coupled VDD ripple onto the output common mode (140 mV/V).
     - Serious
     - The OTA's AZ and AZB come from levra_azdrv, whose rail is refreshed
       from VDD while AZ is high and held on a 4 pF MOS reservoir through
       the gain phase.
     - ``supply``, cm_vdd_mv_per_v: 100.1 before and 18.8 after at tt, 117.4 and
       26.8 at ff_hot_low. The row
       supply_cm misses at ff_hot_low, where a hand-edited copy of the deck
       with an ideal quiet rail gave 25.2 mV/V, so the rest enters inside the
       OTA and stays open for its redrawing (signoff/pending).
   * - V7
     - TEST_EN had no pull-down, the bench photodiode was not emptied to a
       fixed level, the IBIAS range was not stated, and a 0.38 mV lag at tt
       was not traced.
     - Minor
     - A 65 nA sink on TEST_EN from the column source's gate. The bench
       photodiode's empty level was buffered (failure 22), which was the
       lag's source; the photodiode is now a pinned well emptied by a shutter
       pulse of the transfer gate (failure 39). The IBIAS range is measured
       by ``make bias`` (section 5).
     - ``channel`` with TEST_EN open: gain 3.9684 at tt. ``lag`` with the
       buffered level: 0.00004 mV at tt, 0.0006 mV at ss_hot after a twice
       full-scale row; with the pinned well, 0.61 mV at tt after a
       full-scale row (``signoff sim signoff/levra.toml lag --corner tt``),
       the transfer gate's own channel charge carried from row to row, both
       referred to the column.
   * - V8
     - Noise taken with the diffusion held by the reset device; VREF's source
       and the least output load unstated.
     - Serious
     - The diffusion floats in .noise; the datasheet states both.
     - ``noise``: 289.7 uV, 398.8 uV with leakage (ff_cold).
   * - A1
     - The input pair's gates have different neighbours in the drawn OTA, so
       supply steps become differential (-54.4 dB).
     - Serious
     - Open, for the OTA's redrawing.
     - ``supply``, psrr_dm_vdd_db: 53.2 (ff_cold) to 55.6 dB on the extracted OTA against
       the plan's 80 dB (signoff/pending).
   * - A2
     - The trunk channel runs twin wires beside different nets.
     - Serious
     - Open, for the OTA's redrawing.
     - As A1.
   * - A3
     - The error amplifier's pair sits in one row with unequal gate buses.
     - Serious
     - Open, for the OTA's redrawing.
     - ``output_cm`` over 20 seeds today: 7.4 mV at worst.
   * - A4
     - The OTA is 175.8 by 178.9 um and cannot sit under a column.
     - Serious
     - Open, for the OTA's redrawing as a 20.0 um strip.
     - None yet.
   * - A5
     - No fill blocking, VCMS and VCMG joined outside the block, single vias.
     - Minor
     - Open, for the OTA's redrawing.
     - None yet.
   * - M1
     - Gain-2 benches at half the gain-4 step never reach the swing ends.
     - Serious
     - Open, for the gain setting.
     - None yet.
   * - M2
     - PD as a rail cannot set a readout window.
     - Serious
     - Open, for power-down.
     - None yet.
   * - M3
     - The first row after PD is not valid at ss_cold.
     - Serious
     - Open, for power-down.
     - None yet.
   * - M4
     - A 0.75 % budget on the drawn CDS network fails before it is drawn.
     - Serious
     - Open, for the OTA's redrawing and the drawn CDS network.
     - None yet.
   * - M5
     - 80 dB of supply rejection cannot be met at full scale or under
       mismatch.
     - Serious
     - The supply bench prints the full-scale figures under names of their
       own, and only the zero-output figure is held to the layout's budget.
     - ``supply``, psrr_dm_vdd_fs_db: 39.4 (ff_hot_low) to 52.2 dB, gating nothing.
   * - M6
     - A GAIN2 fault planted in the schematic alone escapes once the CDS
       network is drawn.
     - Serious
     - Open, for the gain setting.
     - None yet.
   * - M7
     - With the pixel on VDD_PIX, a power bench that reads VDD alone would
       drop the column current.
     - Serious
     - The power bench adds the current that VDD_PIX supplies.
     - ``power`` at tt: 101.9 uW, of which 5.1 uW from VDD_PIX.
   * - M8
     - Rails across the strip would join nets that each channel makes for
       itself.
     - Serious
     - Open, for the OTA's redrawing.
     - None yet.
