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

The channel sits under every column pair of a sensor and shares its pins with
thousands of others. VOCM reaches the error amplifier through a per-column
low-pass, and the reference side's sampling capacitors take their charge from
a pin of their own, VREF. A clamp holds the column during the reset sample, so
that a pixel flooded with light reads full scale and never black. The OTA's
auto-zero clocks swing to a rail that is held through the gain phase, which
keeps supply ripple off the common-mode detector.

## 1. Block diagram

The channel and its pixel are shown below.

```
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
```

The blocks are one hand-written SPICE subcircuit each, in cells/.

| Block | File | Contents |
|---|---|---|
| Pixel | cells/levra_pixel.sp | transfer gate, nfet_g5v0d10v5 reset and select on the 3.3 V row rail, nfet_01v8_lvt follower |
| Column source | cells/levra_colsrc.sp | 3 uA NMOS cascode sink, anti-eclipse clamp enabled while AZ is high |
| Bias generator | cells/levra_bias.sp | gates of every source, sink and cascode from IBIAS (1 uA), clamp level from a replica column |
| VOCM filter | cells/levra_vocm_filter.sp | xhigh_po and MIM low-pass from the VOCM pin to the error amplifier |
| OTA auto-zero driver | cells/levra_azdrv.sp | the OTA's AZ and AZB from a rail held through the gain phase |
| OTA | cells/levra_ota.sp, layout/levra_ota.py | folded cascode, detector legs, bypass, equalising switches, error amplifier; drawn |
| Transmission gate | cells/levra_tgate.sp | lvt pair |
| Switch driver | cells/levra_driver.sp | true and complement of a clock phase, for the CDS network |
| CDS network | cells/levra_cds.sp | input multiplexers, Cs and Cf units, AZ switches, drivers |
| Channel | cells/levra_channel.sp | top level |

## 2. Pins

The channel's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| COL | inout | column line, from the pixels |
| TESTP, TESTN | input | test step, used when TEST_EN is high |
| TEST_EN | input | selects the test pins instead of COL and VREF, changed only while AZ is high. A 65 nA pull-down makes an open pin select the pixel. |
| AZ | input | auto-zero phase, high during the reset sample |
| VOCM | input | output common-mode reference, 0.8 V, to the error amplifier through a low-pass |
| VREF | input | reference side's sampling level, 0.8 V, carries Cs_ref's charge |
| IBIAS | input | bias current, 1 uA into the pin |
| OUTP, OUTN | output | differential output, loaded by at least 1 pF per side |
| VDD, VSS | supply | 1.62 to 1.98 V |

The pixel is outside the channel. Its reset and follower drains sit on their own
supply, VDD_PIX, at the level of VDD, and every bench feeds it from its own
source. The power row counts the current that VDD_PIX supplies to the column.

## 3. Results

The figures below come from `signoff run signoff/levra.toml`, one run over the
five corners with the mismatch rows at tt over 20 fixed seeds, each from the
bench named. The OTA is simulated from its extracted layout (Magic's netlist
with the detector legs' edge capacitance added by layout/leg_edges.py), and
every other block from its schematic with estimated wire loads. The corner
ff_hot_low (ff, 1.62 V, 105 C) is the crossing of the ranges that the channel
keeps beside the specification's four corners. The worst corner of each row is
given. The channel's datasheet, with its curves, is [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| CDS gain | 3.94 to 4.06 | 3.9539 to 3.9774 | ff_hot_low, ss_cold | extracted OTA | cds_gain |
| CDS gain, mismatch | 3.94 to 4.06 | 3.9696 to 3.9749 | tt, 20 samples | extracted OTA | cds_gain |
| OTA DC gain | at least 55 dB | 56.6 dB | ff_hot_low | extracted OTA | ota_ac |
| Settling to 0.1 % | at most 2 us | 1.63 us | ss_hot | extracted OTA | settling |
| Phase margin, differential | at least 60 deg | 83.2 deg | ss_cold | extracted OTA | stability |
| Phase margin, common mode | at least 45 deg | 59.1 deg | ss_cold | extracted OTA | stability |
| Output common mode | at most 30 mV | 0.59 mV | ff_cold | extracted OTA | output_cm |
| Output common mode, mismatch | at most 30 mV | 7.5 mV (sigma 3.1 mV) | tt, 20 samples | extracted OTA | output_cm |
| Column noise at 105 C (estimate, .noise plus kT/C) | at most 400 uV | 289.7 uV | ff_cold | extracted OTA | noise |
| Column noise at 105 C, the estimate with the diffusion's leakage added | none, gates nothing | 398.8 uV | ff_cold | extracted OTA | noise |
| Power, VDD and the column's share of VDD_PIX | at most 110 uW | 101.9 uW | tt | extracted OTA | power |
| Channel gain, typical | 3.94 to 4.06 | 3.9684 | tt | extracted OTA | channel |
| Channel gain | 3.94 to 4.06 | 3.9529 to 3.9744 | ff_hot_low, ss_cold | extracted OTA | channel |
| Start-up, common mode within 30 mV | at most 10 us | 3.05 us | ss_cold | extracted OTA | startup |
| Model against transistors | at most 0.5 % | 0.060 % | ss_hot | model and extracted OTA | model |
| Model CDS gain (project row) | 3.94 to 4.06 | 3.9562 to 3.9795 | ff_hot_low, ss_cold | model | model |
| Channel gain, VOCM and VREF through 400 kOhm and 50 fF (project row) | 3.94 to 4.06 | 3.9499 to 3.9714 | ff_hot_low, ss_cold | extracted OTA | vocm_source |
| VOCM excursion from the end of AZ to the read (project row) | at most 1 mV | 0.31 mV | ff_cold | extracted OTA | vocm_source |
| VOCM input conductance, lowest (project row) | above 0 | 0.00076 uS | ff_cold | extracted OTA | vocm_source |
| Output with 5 to 100 times full scale in the reset sample (project row) | at least 1.0 V | 1.386 V | ss_hot | extracted OTA | overexposure |
| Dark output at the read, magnitude (project row) | at most 10 mV | 6.36 mV | ff_hot_low | extracted OTA | dark |
| Output common mode per volt of VDD at 100 kHz (project row) | at most 20 mV/V | 26.8 mV/V, missed | ff_hot_low | extracted OTA | supply |
| Channel gain with TEST_EN open (project row) | 3.94 to 4.06 | 3.9684 | tt | extracted OTA | channel |
| Offset sigma (stretch) | at most 3 mV | 0.59 mV | tt, 20 samples | extracted OTA | offset |
| Power (stretch) | at most 40 uW | 101.9 uW, missed | tt | extracted OTA | power |

The supply row is met at the other four corners (13.4 to 19.4 mV/V) and is
missed at ff_hot_low after three auto-zero drivers were tried. An ideal quiet
rail for the OTA's auto-zero clocks still gives 25.2 mV/V there, so the rest
enters inside the drawn OTA, and the row stays in signoff/pending until the OTA
is redrawn. The verdict of `signoff run signoff/levra.toml` is therefore
SIGNOFF OPEN.

The OTA alone, in `signoff run signoff/ota.toml`, passes DRC in the kit's
KLayout deck and Magic's full rules, matches its schematic in LVS, and has a DC
gain of 59.2 to 62.0 dB over the four corners of its configuration (worst at
ff_cold, run ota_ac, extracted). The noise figure is an estimate from .noise in
the gain phase, with the reset device off and the floating diffusion held for
its DC point only, plus the kT/C terms of the two samples, because ngspice has
no periodic noise analysis. The shot noise of the charge that the diffusion
leaks from the reset sample to the read (36 electrons at 105 C over the row
timing's 2.7 us, 258 to 274 uV) is added in a second figure, which gates
nothing: 386.0 to 398.8 uV with the OTA extracted, and 401.3 uV at ff_cold with
its schematic (`signoff sim` of noise with `--schematic`), over 400 uV. Every configuration
simulates with gmin at 1e-15, so that junction leakage is the kit's own. The sigma of the output common mode is taken of the
signed error over the 20 samples. The channel model is the real-number
SystemVerilog model model/levra_channel.sv, run in Icarus. The model bench
(model/bench.py) takes its parameters at each corner from block simulations of
the extracted OTA and the CDS network, runs it on the cds_gain stimulus and
compares it with the transistor cds_gain deck at the same corner. Every
planted fault, a patch in tests/faults/ that signoff applies to a copy, is
caught: the error amplifier's inputs crossed in the schematic and the layout
fails output_cm (724 to 1057 mV), and one feedback capacitor of two units fails
cds_gain on the transistors (2.730 to 2.740) and the model's own row model_gain
(2.727 to 2.737), and in the OTA's own configuration an open detector leg
segment fails LVS. The design review's findings and their runs
are in doc/design_review.rst, and the failures met during design in
doc/failures.rst.

### OTA layout

The OTA with its detector, bypass capacitors, equalising switches and error
amplifier is drawn by layout/levra_ota.py, a klayout.db script that writes
build/gds/levra_ota.gds. The block is 175.8 by 178.9 um (31,460 um2). The two
detector legs, each 20 segments of xhigh_po 0.35 by 135 um with grounded dummy
segments beside them, stand with their switches and bypass units as a mirror
pair on the left. The transistors form one column from VDD to VSS, with the
input pair common-centroid in two rows and the error amplifier pair
common-centroid in one, each in its own n-well tied to its tail. The picture
below is made by the same script (`make layout-picture`).

![OTA layout](layout/levra_ota.png)

## 4. Use

Two commands serve. The first runs the channel at typical and prints its
figures, and the second runs every test and the whole sign-off.

```
make channel
make test
```

`make BENCH CORNER=ss_cold` runs any one bench at one corner, and
`make review` runs the design review's benches at their corners. `make layout`
draws the OTA and `make extract` writes the extraction that both configurations
simulate; `make test` makes both first. `make mismatch`, `make crossings` and
`make bias` run the corner, mismatch and bias runs that stay outside CI, with
their results in doc/design_review.rst (`make bias` sets the IBIAS range of the
datasheet). `make model-test` runs the model's
self-checking testbench, `make linearity` runs the model over 256 test steps at
each corner (build/linearity/), and `make datasheet` runs the datasheet's
benches and draws its curves into doc/, outside CI.

## 5. Tools

The project needs the following tools. The machine provides all but matplotlib.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`) |
| ngspice | every bench |
| KLayout's Python module (klayout.db, klayout.lay) | the OTA layout and its picture |
| Magic, Netgen | extraction and LVS, through signoff |
| sky130A PDK under $PDK_ROOT | device models |
| GNU make, Python 3 | targets, the measurements, the leg-edge extraction, the model bench and their tests |
| Icarus Verilog (iverilog, vvp) | the channel model, its testbench and the model bench |
| matplotlib, from PyPI | the datasheet's curves (`make datasheet`, outside CI) |

Sign-off is `signoff run` on every configuration in signoff/. Only a verdict of
SIGNOFF PASS is signed off. While rows or parts are still open the verdict is
SIGNOFF OPEN, and what is open is listed in signoff/pending, which `make test`
prints.
