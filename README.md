# sessile-driver

A micropower unity-gain ADC driver for the sensor SAR of a wearable patch chip, on SKY130 (sky130A), 1.62 to
1.98 V, -20 to 85 C. It settles a 0.8 V step (0.5 to 1.3 V and back, from a 1 kOhm source with 20 ns edges) to
1 mV on the SAR's 5 pF cap_mim_m3_1 sampling capacitor, behind a transmission gate, within 2.5 us, on 20 uA.

A subthreshold Miller amplifier at that current slews well under 1 V/us, so the driver uses **dynamic tail
biasing**: a slew detector reads the input pair's imbalance through sense units and adds k·|I1 − I2| to the
pair's tail, up to a clamp mirrored from the reference, only while the pair is overdriven; a dead zone keeps it
off at rest. The second stage is a push-pull common-source output with a floating translinear (Monticelli)
class-AB bias, Miller-compensated from the output to the PMOS gate only.

## Block diagram

```
              nb, pb (bias gate lines: an N or P unit carries IU = 0.25 uA at tt)
   +-----------+---------------------------------+-------------------+
   | ref       |                                 |                   |
   | beta mult |   +------------- core ----------v-----+      +------v------+       +-------------+
   | + start-up|   | pair  M1/M2 nfet_01v8_lvt units,  |  o1  | abbias      |  pg   | outstage    |
   +-----------+   |       sense units 1:4, Rs 12 kOhm +----->| floating    +------>| MP, MN  CS  +--+--> out
                   | load  pfet_01v8_lvt mirror        |      | translinear |  ng   | Cc 2.6 pF + |  |
      inp --1k---->| det   min(k|I1s-I2s| - dz, clamp) |      | pair        +------>| Rz 19 kOhm  |  |
      inn -------->|       -> tail                     |      +-------------+       | (out -> pg) |  |
                   | tail  test point                  |                            +-------------+  |
                   +-----------------------------------+                                             |
      unity gain: inn = out;   out --> transmission gate --> 5 pF cap_mim_m3_1 (the SAR) -------------+
```

| file | subcircuit and ports | content |
|---|---|---|
| cells/ref.spice | `ref vdd vss nb pb` | beta multiplier on res_high_po (K = 8, 337 kOhm), three-device start-up that turns itself off (17 nA at tt) |
| cells/pair.spice | `pair vdd vss inp inn o1 s1 s2 nb tail` | M1/M2 four nfet_01v8_lvt units of 14/3.5 um each plus a sense unit per side; Rs res_high_po 12 kOhm a side; pfet_01v8_lvt load 4 x 15/4 a side; tail 8 nb units (2 uA at tt) |
| cells/det.spice | `det vdd vss s1 s2 nb tail` | sense diodes, two one-sided differences (gain 2) less a dead zone of one unit each, output k = 60 into the tail over a clamp of 40 nb units on an RC-held gate line |
| cells/core.spice | `core vdd vss inp inn o1 nb tail` | pair and det (the leaf to be drawn) |
| cells/abbias.spice | `abbias vdd vss nb pb o1 pg ng` | Monticelli floating pair (0.2 uA), P stack of pfet_01v8_lvt and N stack of nfet_01v8, pg source mirrored from a twin of the ng sink |
| cells/outstage.spice | `outstage vdd vss pg ng out` | MP pfet_01v8_lvt 210/1.5, MN nfet_01v8 45/0.75 (8.4 uA at tt), Cc cap_mim_m3_1 36 x 36 um, Rz res_high_po, from out to pg |
| cells/driver.spice | `driver vdd vss inp inn out tail` | top wiring with inter-block wire-load estimates (not a listed cell; decks include it) |
| benches/sar_front.spice | `sar_front vdd_sar vss in top clk` | the SAR's load: lvt transmission gate (Ron <= 759 ohm over 0.5 to 1.3 V at the four corners), its clock through sky130_fd_sc_hd inverters on their own supply, 5 pF cap_mim_m3_1 |

Each size has its reason beside the device; sizing/*.py prints them from gm/Id tables that sizing/gmid.py makes
from the kit's devices.

## Results

All figures are from the **schematic** (no block is drawn yet), made by `signoff run signoff/driver.toml` on this
commit (the run CI makes), at the four locked corners; the worst value of each corner over its conditions (vcm
0.5, 0.9, 1.3 V; switch closed and open).

| row | limit | tt_27C_1v80 | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | status |
|---|---|---|---|---|---|---|
| iq_tt, quiescent supply current (uA) | <= 20 | 13.74 | | | | met |
| gain, open-loop (dB) | >= 70 | 77.3 | 74.7 | 71.9 | 75.9 | met |
| pm, phase margin at rest (deg) | >= 55 | 73.0 | 74.6 | 68.6 | 70.1 | met |
| pm_boost, tail forced to its largest boosted current (deg) | >= 55 | 63.0 | 67.9 | 59.6 | 62.7 | met |
| slew_rise, 10-90% (V/us) | >= 2 | 4.91 | 3.54 | 4.51 | 7.27 | met |
| slew_fall, 10-90% (V/us) | >= 2 | 12.4 | 11.0 | 16.5 | 11.5 | met |
| settle_rise to 1 mV (us) | <= 2.5 (stretch 1.5) | 0.87 | 1.18 | 1.12 | 0.93 | met, stretch met |
| settle_fall to 1 mV (us) | <= 2.5 (stretch 1.5) | 1.11 | 1.27 | 1.09 | 0.96 | met, stretch met |
| offset_sigma, 40 mismatch samples (mV) | <= 1.5 (stretch 1.0) | 1.004 (mean +0.16) | | | | met; stretch missed |
| startup, reference at 95% (us) | <= 20 | 10.5 | 12.5 | 12.1 | 8.8 | met |
| function_tt, sample error (mV) | <= 1 | 0.009 | | | | met |
| function, sample error (mV) | <= 1 | 0.009 | 0.016 | 0.009 | 0.011 | met |
| model_agreement (%) | <= 15 | | | | | pending: no model yet |
| ng_recover_rise, the project's own row (us) | <= 1.0 | 0.64 | 0.65 | 0.81 | 0.61 | met |

![Step on the sampling capacitor](docs/plots/step.png)

The plot (docs/plots/step.png, from `make plots`: the step bench at the four corners, schematic) shows one trait
of compensating pg alone: at the start of each edge the output stage moves the output ahead of the Miller loop,
through ng, which is not held by Cc. The 10-90% slew figures are therefore well above the tail's I/Cc (falling: 11
to 16.5 V/us), and the capacitor overshoots by up to 93 mV on the rising edge and undershoots by up to 181 mV on
the falling one (ff_85C_1v98; 177 mV at tt) before it settles inside 1.3 us.

Block benches at the four corners (tt / ss / sf / ff; schematic; `signoff sim signoff/driver.toml BENCH`):

| bench | figure | tt | ss | sf | ff |
|---|---|---|---|---|---|
| blk_switch_ron | worst Ron over 0.5 to 1.3 V (ohm) | 282 | 759 | 558 | 191 |
| blk_ref_startup | reference current (uA) | 0.251 | 0.200 | 0.221 | 0.327 |
| blk_ref_startup | start-up current once running (nA) | 17 | 1.0 | 0.8 | 66 |
| blk_abbias | output quiescent current, ideal IU (uA) | 8.34 | 7.45 | 6.86 | 9.36 |
| blk_abbias | Vsg(MP) (mV) / smallest stack headroom (mV) | 440 / 585 | 613 / 294 | 663 / 217 | 252 / 894 |
| blk_core_law | largest boosted tail (uA) / ratio to rest | 11.7 / 5.94 | 8.88 / 5.92 | 10.0 / 5.90 | 15.9 / 5.95 |
| blk_core_law | dead zone (mV of input) | 24 | 23 | 24 | 28 |
| blk_core_step | boost build-up (us) | 0.10 | 0.12 | 0.11 | 0.08 |
| blk_core_ac | gm1 at rest / boosted (uS); mirror pole (MHz) | 15.1 / 36.3; 1.90 | 13.1 / 32.2; 1.78 | 14.7 / 36.2; 2.03 | 17.5 / 41.3; 2.00 |

What is not built yet stands in signoff/pending, which CI prints: the Verilog-A model and its row, the core's
layout (so the rows that the specification takes with the core extracted are schematic figures here), the layout
and model faults, and the run of the block benches at the crossings.

## Sign-off

The project's sign-off is the command `signoff` (installed on the machine, not part of this repository), which
this project needs: `signoff run signoff/driver.toml` runs every bench of the locked rows at every corner and the
mismatch samples, judges each figure against signoff/driver.limits.toml (an equal copy of the specification's
locked limits, which the command compares itself), and plants the faults of tests/faults/. Its last line is the
verdict; **only SIGNOFF PASS is signed off**. Today it ends SIGNOFF OPEN: everything that fails is on
signoff/pending.

## Commands

    make sim      # the driver at typical: every bench of a locked row at tt_27C_1v80, figures printed
    make check    # the tests as CI runs them: pytest on measure/, the whole sign-off, then signoff/pending

Also: `make blocks` (the block benches at typical), `make plots` (the datasheet plot; needs matplotlib).
`bash .ci/run` installs what the checks use (make and patch from Debian, NumPy and pytest from PyPI) and runs
`make check`. It needs ngspice, the sky130A kit under $PDK_ROOT and `signoff` on the machine. A whole run took
44 s of wall time (3.5 CPU-minutes) on 8 cores (DR-12).

## Layout of the repository

- cells/: one block a file, hand-written SPICE. benches/: the row benches (plain ngspice decks) and the SAR front
  end; benches/blocks/: the block benches. measure/: the Python measurements (slew, settling, gain and phase margin,
  t95 with its floor, sample error, offset), tested in tests/. sizing/: gm/Id tables and each block's sizing.
- signoff/: driver.limits.toml (locked copy), driver.toml (cells, benches, faults, the project's own row),
  pending. tests/faults/: planted faults (a start-up that never fires, a swapped net in the detector, an inverted
  SAR clock in the sample bench).
- docs/review.md: the review table (each finding of the plan's reviews and what covers it). docs/failures.md: each
  design failure with its cause and fix.
