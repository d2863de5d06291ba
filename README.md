# sessile-driver

A micropower unity-gain ADC driver for the sensor SAR of a wearable patch chip, on SKY130 (sky130A), 1.62 to
1.98 V, -20 to 85 C. It settles a 0.8 V step (0.5 to 1.3 V and back, from a 1 kOhm source with 20 ns edges) to
1 mV on the SAR's 5 pF cap_mim_m3_1 sampling capacitor, behind a transmission gate, within 2.5 us, on 20 uA.

A subthreshold Miller amplifier at that current slews well under 1 V/us, so the driver uses **dynamic tail
biasing**: a slew detector reads the input pair's imbalance through sense units and adds k·|I1 − I2| to the
pair's tail, up to a clamp mirrored from the reference, only while the pair is overdriven; a dead zone keeps it
off at rest. The clamp holds in transient as at DC (the boosted tail peaks at 1.17 to 1.20 times the DC clamp). The second stage is a push-pull common-source output with a floating translinear (Monticelli)
class-AB bias, Miller-compensated from the output to the PMOS gate only.

**Datasheet: [docs/datasheet.md](docs/datasheet.md)** (pins, conditions, characteristics at the corners and the
crossings, idle current, offset, start-up, noise, step, loop gain, settling sweep, the model, the drawn core).

## Block diagram

```
              nb, pb (bias gate lines: an N or P unit carries IU = 0.25 uA at tt)
   +-----------+---------------------------------+-------------------+
   | ref       |                                 |                   |
   | beta mult |   +---------- core (drawn) -------v-----+      +------v------+       +-------------+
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
| cells/det.spice | `det vdd vss s1 s2 nb tail` | sense diodes, two one-sided differences (gain 2) less a dead zone of one unit each, 4.5 fF on each rectifier node, output k = 60 into the tail over a clamp of 40 short units mirrored from a local diode fed 2 IU (10 uA at tt), its gate line held by 0.8 pF |
| cells/core.spice | `core vdd vss inp inn o1 nb tail` | pair and det: the drawn leaf (layout/core.py, 73 x 145 um) |
| cells/abbias.spice | `abbias vdd vss nb pb o1 pg ng` | Monticelli floating pair (0.2 uA), P stack of pfet_01v8_lvt and N stack of nfet_01v8, pg source mirrored from a twin of the ng sink |
| cells/outstage.spice | `outstage vdd vss pg ng out` | MP pfet_01v8_lvt 210/1.5, MN nfet_01v8 45/0.75 (8.4 uA at tt), Cc cap_mim_m3_1 36 x 36 um, Rz res_high_po, from out to pg |
| cells/driver.spice | `driver vdd vss inp inn out tail` | top wiring with inter-block wire-load estimates (not a listed cell; decks include it) |
| benches/sar_front.spice | `sar_front vdd_sar vss in top clk` | the SAR's load: lvt transmission gate (Ron <= 759 ohm over 0.5 to 1.3 V at the four corners), its clock through sky130_fd_sc_hd inverters on their own supply, 5 pF cap_mim_m3_1 |

Each size has its reason beside the device; sizing/*.py prints them from gm/Id tables that sizing/gmid.py makes
from the kit's devices. The core is drawn by layout/core.py, a klayout.db script (`make layout` writes
build/gds/core.gds, which is not committed): the pair's ten units in two common-centroid rows with dummies, the two
Rs side by side, the load interdigitated, each detector side common-centroid about its diodes and mirrored, the
clamp rows under their hold capacitor, tap rings. signoff/core.toml holds it to zero DRC errors (the kit's KLayout
deck and Magic), an LVS match and one DC row; signoff/driver.toml simulates its extracted netlist (capacitance)
inside the otherwise schematic driver in every row.

![The drawn core](docs/plots/core_layout.png)

## Results

Every row below runs the **core extracted** from its layout (build/gds/core.gds, capacitance only) inside the
otherwise **schematic** driver (ref, abbias, outstage, the SAR front end), as the specification asks. Figures are
from `signoff run signoff/driver.toml` on commit e9fe121 (the circuit is that of ae88db5; the boost bench changed
since, item 30 of docs/failures.md); the worst value of each corner over its conditions (vcm 0.5, 0.9, 1.3 V;
switch closed and open). The model's rows come from the model bench (model/fit.py) in the CI run of commit 7ed186f
(the model's final fit; the other rows there gave the same figures).

| row | limit | tt_27C_1v80 | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | status |
|---|---|---|---|---|---|---|
| iq_tt, quiescent supply current (uA) | <= 20 | 14.53 | | | | met |
| gain, open-loop (dB) | >= 70 | 77.3 | 74.7 | 71.9 | 75.9 | met |
| pm, phase margin at rest (deg) | >= 55 | 71.9 | 73.5 | 67.4 | 69.0 | met |
| pm_boost, tail forced to its largest boosted current in transient (deg) | >= 55 | 63.4 | 67.6 | 57.1 | 55.9 | met |
| slew_rise, 10-90% (V/us) | >= 2 | 3.44 | 2.38 | 2.96 | 4.95 | met |
| slew_fall, 10-90% (V/us) | >= 2 | 2.19 | 2.04 | 2.32 | 7.73 | met |
| settle_rise to 1 mV (us) | <= 2.5 (stretch 1.5) | 0.84 | 1.11 | 1.08 | 1.03 | met, stretch met |
| settle_fall to 1 mV (us) | <= 2.5 (stretch 1.5) | 1.16 | 1.50 | 1.10 | 0.96 | met; stretch missed at ss (1.505) |
| offset_sigma, 40 mismatch samples (mV) | <= 1.5 (stretch 1.0) | 1.078 | | | | met; stretch missed |
| startup, reference at 95% (us) | <= 20 | 7.9 | 9.0 | 9.2 | 6.9 | met |
| function_tt, sample error (mV) | <= 1 | 0.015 | | | | met |
| function, sample error (mV) | <= 1 | 0.015 | 0.031 | 0.018 | 0.008 | met |
| model_agreement, the model's settling against the transistors', worse edge (%) | <= 15 | 46.2 | 34.0 | 17.4 | 20.5 | **missed**: open in signoff/pending |
| model_settle_rise / _fall, project rows: the model's own settling (us) | <= 2.5 | 1.23 / 1.34 | 1.48 / 1.64 | 1.07 / 1.29 | 0.86 / 1.16 | met |
| ng_recover_rise, project row (us) | <= 1.0 | 0.48 | 0.61 | 0.53 | 0.39 | met |
| tail_peak_ratio, project row: tail peak after an edge over the DC clamp | <= 1.3 | 1.18 | 1.18 | 1.17 | 1.20 | met |
| slew_rise_mismatch, 10 samples (V/us) | >= 2 | 3.23 | | | | met |
| slew_fall_mismatch, 10 samples (V/us) | >= 2 | 2.03 | | | | met |
| settle_rise_mismatch, 10 samples (us) | <= 2.5 | 1.30 | | | | met |
| settle_fall_mismatch, 10 samples (us) | <= 2.5 | 1.23 | | | | met |
| iq_mismatch, 10 samples (uA) | <= 20 | 16.56 | | | | met |

The margins that matter are thin: pm_boost at ff (55.9 deg, vcm 1.3), slew_fall at ss (2.04 V/us) and across
the mismatch samples at tt (2.03 V/us). Both depend on the capacitance on the detector's rectifier nodes, traded
against each other (docs/failures.md, items 22 to 24). The crossings (docs/crossings.md, `make crossings`, not CI)
find rows missed outside the locked corners; signoff/pending lists them.

Quiescent current at every corner (idle bench, `signoff sim signoff/driver.toml idle --corner C`, core extracted;
only tt is a row): 14.53 uA at tt, 10.93 at ss_m20C_1v62, 11.42 at sf_m20C_1v62, 19.85 at ff_85C_1v98.

Step on the capacitor (step bench, same run): the boosted tail's peak once each input edge has passed and the DC
clamp read in the same deck; the largest overshoot on the rising edge and undershoot on the falling one.

| figure | tt | ss | sf | ff |
|---|---|---|---|---|
| tail peak, rising / falling edge (uA) | 13.6 / 13.2 | 10.3 / 9.9 | 11.4 / 11.1 | 18.6 / 18.1 |
| DC clamp (uA) | 11.5 | 8.7 | 9.8 | 15.6 |
| overshoot_rise_mv / undershoot_fall_mv | 7.1 / 15.8 | 0.05 / 6.7 | 13.2 / 8.2 | 23.9 / 38.5 |

![Step on the sampling capacitor](docs/plots/step.png)

The plot (docs/plots/step.png, from `make plots`: the step bench at the four corners, core extracted) shows the
trait of compensating pg alone: at the start of each edge the output stage moves the output ahead of the Miller
loop through ng, which Cc does not hold, then the loop catches up. With the boost bounded in transient the
capacitor no longer rings: at most 24 mV over on the rising edge and 39 mV under on the falling one (ff), against
93 and 181 mV in the first circuit, whose over-boost also made its 11 to 16.5 V/us falling slew.

Block benches at the four corners (tt / ss / sf / ff; `signoff sim signoff/driver.toml BENCH`). The core's benches
run its extracted netlist on this circuit; the other rows are schematic figures of the first circuit, whose blocks
did not change:

| bench | figure | tt | ss | sf | ff |
|---|---|---|---|---|---|
| blk_switch_ron | worst Ron over 0.5 to 1.3 V (ohm) | 282 | 759 | 558 | 191 |
| blk_ref_startup | reference current (uA) | 0.251 | 0.200 | 0.221 | 0.327 |
| blk_ref_startup | start-up current once running (nA) | 17 | 1.0 | 0.8 | 66 |
| blk_abbias | output quiescent current, ideal IU (uA) | 8.34 | 7.45 | 6.86 | 9.36 |
| blk_abbias | Vsg(MP) (mV) / smallest stack headroom (mV) | 440 / 585 | 613 / 294 | 663 / 217 | 252 / 894 |
| blk_core_law | largest boosted tail (uA) / ratio to rest | 11.8 / 5.96 | 8.54 / 5.69 | 9.71 / 5.70 | 16.5 / 6.18 |
| blk_core_law | dead zone (mV of input) / core's rest current (uA) | 24 / 4.0 | 20 / 3.0 | 20 / 3.4 | 28 / 5.5 |
| blk_core_step | boost build-up / decay (us) | 0.10 / 0.19 | 0.12 / 0.23 | 0.11 / 0.20 | 0.08 / 0.17 |
| blk_core_ac | gm1 at rest / boosted (uS); mirror pole (MHz) | 15.1 / 36.3; 1.75 | 13.1 / 31.8; 1.63 | 14.7 / 35.8; 1.85 | 17.5 / 41.7; 1.86 |

What is not met stands in signoff/pending, which CI prints: model_agreement, two stretch rows, and three rows that
the crossings found and attempts outside the core did not mend (docs/failures.md, items 31 and 32).

## The behavioural model

model/driver.va (OpenVAF, continuous time; `make model` writes build/model/driver.osdi) holds three modules: the
first stage with its detector (sessile_core), the output side (sessile_out) and the SAR's switch and capacitor
(sar_track). model/fit.py, the model bench, fits every parameter at the corner from block decks (model/fit/*.spice,
biased by cells/ref.spice, the core extracted), then runs the model's step and the transistors' step and prints
model.settle_err_pct. The agreement is not met: 46.2% at tt, 34.0% at ss, 17.4% at sf, 20.5% at ff against 15%.
With the transistors' core and the model's output side the step agrees within 3.5% at tt and ss (docs/failures.md,
item 29): what misses is the first stage's end of slew, where the detector's collapse on a few mV of overshoot sets
the 1 mV settling time. The model's own settling (rows model_settle_rise and model_settle_fall) is met at every
corner, and the planted fault miller_cap_oversized (Cc drawn 72 x 72 um) pushes it to 4.6 us. `make sweep` steps the
model over every size from 0.1 to 0.8 V and every position in 0.5 to 1.3 V at the four corners, with transistor
points at tt and ss: docs/sweep.md.

## Sign-off

The project's sign-off is the command `signoff` (installed on the machine, not part of this repository), which
this project needs. Two configurations: `signoff run signoff/core.toml` holds the drawn core to zero DRC errors
(the kit's KLayout deck and Magic's full rules), an LVS match and one DC row on the core alone (boost_ratio,
benches/blocks/core_boost_law.spice), and plants the layout fault; `signoff run signoff/driver.toml` runs every
bench of the locked rows and of the project's own rows at every corner and the mismatch samples, with the core
extracted, judges each figure against signoff/driver.limits.toml (an equal copy of the specification's locked
limits, which the command compares itself), and plants the circuit faults of tests/faults/. Its last line is the
verdict; **only SIGNOFF PASS is signed off**. Today core ends SIGNOFF PASS and driver SIGNOFF OPEN: everything
that fails is on signoff/pending (model_agreement).

## Commands

    make layout   # the drawn core, build/gds/core.gds (layout/core.py, KLayout's Python: $PYTHON_EXE)
    make sim      # the driver at typical: every bench of a locked row at tt_27C_1v80, figures printed
    make model    # the Verilog-A model, build/model/driver.osdi (OpenVAF)
    make check    # the tests as CI runs them: pytest, the drawn core, the model, both sign-offs, signoff/pending
    make sweep    # settling against step size and position (the model at 4 corners), docs/sweep.md; not CI

Also: `make blocks` (the block benches at typical), `make plots` (the datasheet plots; needs matplotlib),
`make crossings` (every block bench and the step, loop and boost benches once at the crossings of the
specification's ranges, crossings/driver.toml, outside signoff/ and outside CI; writes docs/crossings.md).
`bash .ci/run` installs what the checks use (make and patch from Debian, NumPy and pytest from PyPI) and runs
`make check`. It needs ngspice, Magic, netgen, KLayout's Python module, OpenVAF, the sky130A kit under $PDK_ROOT
and `signoff` on the machine. A whole run of `bash .ci/run` on a clean clone of commit 7ed186f took 12.1 min of wall
time (51 CPU-minutes) on 8 cores, the model bench and its fault at four corners included (DR-12).

## Layout of the repository

- cells/: one block a file, hand-written SPICE. layout/core.py: the drawn core. model/: the Verilog-A model, its fit
  (fit.py, the model bench, with its block decks in model/fit/), its step decks and the sweep (sweep.py). benches/: the row benches (plain
  ngspice decks) and the SAR front end; benches/blocks/: the block benches. measure/: the Python measurements
  (slew, settling, overshoot, gain and phase margin, t95 with its floor, sample error, offset), tested in tests/.
  sizing/: gm/Id tables and each block's sizing.
- signoff/: driver.limits.toml (locked copy), driver.toml (cells, the core's layout, benches, faults, the
  project's own rows), core.toml (the drawn core), pending. crossings/: the crossings' configuration and runner.
  tests/faults/: planted faults (a start-up that never fires, a swapped net in the detector in schematic and
  layout alike, an inverted SAR clock in the sample bench, a Miller capacitor drawn four times too large (the
  model's fault), a sense unit's drain strapped to o1 in the layout).
- docs/review.md: the review table (each finding of the reviews and what covers it). docs/failures.md: each
  design failure with its cause and fix. docs/crossings.md: the crossings' record (generated). docs/sweep.md: the
  settling sweep (generated). docs/datasheet.md: the datasheet.
