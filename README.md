<!-- ========================================================================== -->
<!-- README.md  Levra column readout channel                                    -->
<!-- ========================================================================== -->

# Levra

Levra is a column readout channel for an image sensor on the SkyWater SKY130
process (sky130A PDK). A 4T pixel drives its column line against an NMOS
cascode current source. A switched-capacitor CDS amplifier with a gain of 4
subtracts the pixel's reset level from its signal level and gives a
differential output. The amplifier is a fully differential folded-cascode OTA
whose output common mode is held by continuous-time feedback: a res_xhigh_po
detector with MIM bypass capacitors averages the two outputs, and a
differential-pair error amplifier compares the average with VOCM and steers
half of the folding sinks. A TEST_EN pin switches the CDS inputs from the
column to two test pins, so that a production tester can check every column's
gain with a known differential step and no light.

## 1. Block diagram

The channel and its pixel are shown below.

```
             pixel              CDS network                    OTA with CMFB
          +----------+      +-------------------+      +--------------------------+
  PD -----| TX  RST  |      | COL   --+         |      |  folded cascode          |
          | FD  lvt  |-COL->|  or    +-||- Cs   |-INN->|  lvt PMOS pair           |--> OUTP
          | follower |  |   | TESTP --+   Cf    |      |                          |
          |   SEL    |  |   | VOCM  --+   AZ    |-INP->|  res_xhigh_po detector,  |--> OUTN
          +----------+  |   |  or    +-||- Cs   |      |  MIM bypass, error amp   |
                        |   | TESTN --+         |      |  steering half the sinks |
                 column |   +-------------------+      +--------------------------+
                 source |             ^ TEST_EN, AZ       ^ VOCM        ^
                    (3 uA)                                |             |
                                      IBIAS --> bias generator ---------+
```

The blocks are one hand-written SPICE subcircuit each, in cells/.

| Block | File | Contents |
|---|---|---|
| Pixel | cells/levra_pixel.sp | transfer gate, nfet_g5v0d10v5 reset and select on the 3.3 V row rail, nfet_01v8_lvt follower |
| Column source | cells/levra_colsrc.sp | 3 uA NMOS cascode sink |
| Bias generator | cells/levra_bias.sp | gates of every source, sink and cascode from IBIAS (1 uA) |
| OTA | cells/levra_ota.sp | folded cascode, detector legs, bypass, equalising switches, error amplifier |
| Transmission gate | cells/levra_tgate.sp | lvt pair |
| Switch driver | cells/levra_driver.sp | true and complement of a clock phase |
| CDS network | cells/levra_cds.sp | input multiplexers, Cs and Cf units, AZ switches, drivers |
| Channel | cells/levra_channel.sp | top level |

## 2. Pins

The channel's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| COL | inout | column line, from the pixels |
| TESTP, TESTN | input | test step, used when TEST_EN is high |
| TEST_EN | input | selects the test pins instead of COL and VOCM |
| AZ | input | auto-zero phase, high during the reset sample |
| VOCM | input | output common-mode reference, 0.8 V |
| IBIAS | input | bias current, 1 uA into the pin |
| OUTP, OUTN | output | differential output, 1 pF per side |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 3. Results

The figures below come from the schematic with estimated wire loads, in
`signoff sim signoff/levra.toml BENCH --corner CORNER` runs of the bench named,
with the mismatch rows at tt over 20 fixed seeds. No block is drawn yet, so
no figure comes from an extracted layout, and the channel model is not built.
The worst corner of each row is given.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| CDS gain | 3.94 to 4.06 | 3.9712 to 3.9814 | ss_hot, ss_cold | cds_gain |
| CDS gain, mismatch | 3.94 to 4.06 | 3.9736 to 3.9799 | tt, 20 samples | cds_gain |
| OTA DC gain | at least 55 dB | 59.8 dB | ff_cold | ota_ac |
| Settling to 0.1 % | at most 2 us | 1.81 us | ss_hot | settling |
| Phase margin, differential | at least 60 deg | 86.0 deg | ss_cold | stability |
| Phase margin, common mode | at least 45 deg | 65.1 deg | ff_cold | stability |
| Output common mode | at most 30 mV | 1.22 mV | ff_cold | output_cm |
| Output common mode, mismatch | at most 30 mV | 14.1 mV | tt, 20 samples | output_cm |
| Column noise at 105 C (estimate) | at most 400 uV | 236 uV | ss_cold, ss_hot | noise |
| Power | at most 110 uW | 78.4 uW | tt | power |
| Channel gain, typical | 3.94 to 4.06 | 3.9755 | tt | channel |
| Channel gain | 3.94 to 4.06 | 3.9696 to 3.9810 | ss_hot, ss_cold | channel |
| Start-up, common mode within 30 mV | at most 10 us | 2.62 us | ss_cold | startup |
| Model against transistors | at most 0.5 % | not built | | model |
| Offset sigma (stretch) | at most 3 mV | 0.76 mV | tt, 20 samples | offset |
| Power (stretch) | at most 40 uW | 78.4 uW, missed | tt | power |

The noise figure is an estimate from .noise in the gain phase plus the kT/C
terms of the two samples, because ngspice has no periodic noise analysis. The
design review's own runs and their figures are in doc/design_review.rst, and
the failures met during design in doc/failures.rst.

## 4. Use

Two commands serve. The first runs the channel at typical and prints its
figures, and the second runs every test and the whole sign-off.

```
make channel
make test
```

`make BENCH CORNER=ss_cold` runs any one bench at one corner, and
`make review` runs the design review's benches at their corners.

## 5. Tools

The project needs the following tools, which the machine provides.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`) |
| ngspice | every bench |
| sky130A PDK under $PDK_ROOT | device models |
| GNU make, Python 3 | targets, the settling measurement and its tests |

Sign-off is `signoff run` on every configuration in signoff/. Only a verdict of
SIGNOFF PASS is signed off. While rows or parts are still open the verdict is
SIGNOFF OPEN, and what is open is listed in signoff/pending, which `make test`
prints.
