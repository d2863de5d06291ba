# sessile-driver

A micropower unity-gain ADC driver for the sensor SAR of a wearable patch chip, on SKY130 (sky130A), 1.62 to
1.98 V, -20 to 85 C. It settles a 0.8 V step (0.5 to 1.3 V and back, from a 1 kOhm source with 20 ns edges) to
1 mV on the SAR's 5 pF cap_mim_m3_1 sampling capacitor, behind a transmission gate, within 2.5 us, on 20 uA.

A subthreshold Miller amplifier at that current slews well under 1 V/us, so the driver uses **dynamic tail
biasing**. A slew detector reads the input pair's imbalance through sense units and adds a boost to the pair's tail,
up to a clamp mirrored from the reference, only while the pair is overdriven: a ratio test on the two sense currents
fires while one exceeds a multiple of the other and lets go before the pair balances, so the boost ends cleanly. A
dead zone keeps it off at rest, and the clamp holds in transient as it does at DC. The second stage is a push-pull
common-source output with a floating translinear (Monticelli) class-AB bias, Miller-compensated from the output to
the PMOS gate only.

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds the pins, the operating conditions and every measured
figure, each with the run that made it.

## Block diagram

```
              nb, pb (bias gate lines: an N or P unit carries IU = 0.25 uA at tt)
   +-----------+---------------------------------+-------------------+
   | ref       |                                 |                   |
   | beta mult |   +---------- core (drawn) -------v-----+      +------v------+       +-------------+
   | + start-up|   | pair  M1/M2 nfet_01v8_lvt units,  |  o1  | abbias      |  pg   | outstage    |
   +-----------+   |       sense units 1:4, Rs 14 kOhm +----->| floating    +------>| MP, MN  CS  +--+--> out
                   | load  pfet_01v8_lvt mirror        |      | translinear |  ng   | Cc 2.25 pF +|  |
      inp --1k---->| det   ratio tests I1s > 6 I2s,    |      | pair        +------>| Rz 21 kOhm  |  |
      inn -------->|       I2s > 4 I1s -> tail, clamp  |      +-------------+       | Cn ng->out  |  |
                   | tail  test point                  |                            +-------------+  |
                   +-----------------------------------+                                             |
      unity gain: inn = out;   out --> transmission gate --> 5 pF cap_mim_m3_1 (the SAR) -------------+
```

| file | subcircuit and ports | content |
|---|---|---|
| cells/ref.spice | `ref vdd vss nb pb` | beta multiplier on res_high_po (K = 8, 337 kOhm), three-device start-up that turns itself off |
| cells/pair.spice | `pair vdd vss inp inn o1 s1 s2 nb tail` | M1/M2 four nfet_01v8_lvt units of 14/3.5 um each plus a sense unit per side; Rs res_high_po 14 kOhm a side; pfet_01v8_lvt load 4 x 15/4 a side; tail of 8 N units (2 uA at tt) on a local line whose diode a follower on inp holds at the tail's own Vds |
| cells/det.spice | `det vdd vss s1 s2 nb tail` | small sense diodes; two ratio tests (A fires while I1s > 6 I2s, less a dead zone of two units; B while I2s > 4 I1s, less one unit), output k = 24 into the tail over a clamp of 46 short units mirrored from a local diode of series-parallel units fed 2 IU, its gate line held by 1.15 pF |
| cells/core.spice | `core vdd vss inp inn o1 nb tail` | pair and det, the drawn leaf (layout/core.py) |
| cells/abbias.spice | `abbias vdd vss nb pb o1 pg ng` | Monticelli floating pair (four units, 0.8 uA), P stack of pfet_01v8_lvt and N stack of nfet_01v8, pg source mirrored from a twin of the ng sink |
| cells/outstage.spice | `outstage vdd vss pg ng out` | MP pfet_01v8_lvt 210/1.5, MN nfet_01v8 45/0.75, Cc cap_mim_m3_1 34 x 33 um and Rz res_high_po 21 kOhm from out to pg, Cn cap_mim_m3_1 10 x 10 um from ng to out |
| cells/driver.spice | `driver vdd vss inp inn out tail` | top wiring with inter-block wire-load estimates (not a listed cell; decks include it) |
| benches/sar_front.spice | `sar_front vdd_sar vss in top clk` | the SAR's load: lvt transmission gate (Ron at most 1 kOhm over 0.5 to 1.3 V at every corner), its clock through sky130_fd_sc_hd inverters on their own supply, 5 pF cap_mim_m3_1 |

Each size has its reason beside the device, and sizing/*.py prints them from gm/Id tables that sizing/gmid.py
makes from the kit's devices. The core is drawn by layout/core.py, a klayout.db script. `make layout` writes
build/gds/core.gds, which is not committed. signoff/core.toml holds the drawn core to zero DRC errors, an LVS match
and one DC row, and signoff/driver.toml simulates its extracted netlist (capacitance) inside the otherwise
schematic driver in every row.

## Results

Every row below runs the **core extracted** from its layout (build/gds/core.gds, capacitance only) inside the
otherwise **schematic** driver (ref, abbias, outstage, the SAR front end), as the specification asks, at the five
locked corners, each at its worst over its conditions (vcm 0.5, 0.9 and 1.3 V, switch closed and open); the mismatch
rows run ten fixed-seed samples at tt, or at ss and sf where named. The status is that of `signoff run
signoff/driver.toml` on commit 94c382e, the circuit as now, and of the model bench on commit 583e77c for the model's
rows. The datasheet, doc/datasheet.md, holds every figure with the run that made it.

| row | limit | status |
|---|---|---|
| iq_tt, quiescent supply current (uA) | <= 20 | met |
| gain, open-loop (dB) | >= 70 | met |
| pm, phase margin at rest (deg) | >= 55 | met |
| pm_boost, tail forced to its largest boosted current in transient (deg) | >= 55 | **missed** at sf: open in signoff/pending |
| slew_rise, 10-90% (V/us) | >= 2 | met |
| slew_fall, 10-90% (V/us) | >= 2 | met |
| settle_rise to 1 mV (us) | <= 2.5 (stretch 1.5) | met, stretch met |
| settle_fall to 1 mV (us) | <= 2.5 (stretch 1.5) | met, stretch met |
| offset_sigma, 40 mismatch samples (mV) | <= 1.5 (stretch 1.0) | met, stretch met |
| startup, reference at 95% (us) | <= 20 | met |
| function_tt, sample error (mV) | <= 1 | met |
| function, sample error (mV) | <= 1 | met |
| model_agreement, the model's settling against the transistors', worse edge (%) | <= 15 | **missed** at four corners: open in signoff/pending |
| model_settle_rise / _fall, project rows: the model's own settling (us) | <= 2.5 | met |
| ng_recover_rise, project row (us) | <= 1.0 | met |
| tail_peak_ratio, project row: tail peak after an edge over the DC clamp | <= 1.3 | met |
| tail_rest_ratio, project row: rest tail at 0.5 V input over that at 1.3 V | >= 0.9 | met |
| refire, project row: the tail's rise after the boost's end (uA) | <= 0.2 | met |
| lobes, project row: lobes over 1 mV after the boost's end | <= 1 | met |
| return_stretch, stretch row: return past final after first reaching it (mV) | <= 0.5 | stretch missed |
| slew_rise_mismatch, 10 samples (V/us); _slow at ss and sf | >= 2 | met |
| slew_fall_mismatch, 10 samples (V/us); _slow at ss and sf | >= 2 | met |
| settle_rise_mismatch, 10 samples (us); _slow at ss and sf | <= 2.5 | met |
| settle_fall_mismatch, 10 samples (us); _slow at ss and sf | <= 2.5 | met |
| refire_mismatch, 10 samples (uA) | <= 0.2 | met |
| lobes_mismatch, 10 samples; lobes_mismatch_ff a stretch row | <= 1 | met |
| iq_mismatch, 10 samples (uA) | <= 20 | met |
| return_mismatch_stretch, _slow_stretch, 10 samples (mV) | <= 0.5 | stretch missed |
| settle_rise_spread / settle_fall_spread, stretch rows: sigma over mean of 10 samples | <= 5% | stretch missed |

The boosted phase margin misses the limit at sf with vcm 1.3 V, and at two crossings of the supply and temperature
ranges with the fast corner's low passives, which signoff/ranges.toml keeps with the rows pm and pm_boost (the
datasheet's loop section gives their figures). Every mend tried so far took the slew at ss under 2 V/us
(doc/failures.md, items 51 to 57). signoff/ranges.toml also keeps the rising slew at ss hot, 1.98 V, with res and
cap high, where the boost once let go short of the 90% level (doc/failures.md, items 58 to 60). The thinnest met
margins are that slew, the idle current's worst tt sample and the tail's peak ratio at ff (the datasheet gives
their figures). What is not met stands in signoff/pending, which CI prints: pm_boost, model_agreement, which the
model's next fit is to close, the stretch rows, and one finding of the crossings of the specification's ranges (three
lobes on one sample's falling edge at ss hot, 1.62 V).

The behavioural model (model/driver.va, compiled by OpenVAF with `make model`) holds the first stage with its
detector, the output side and the SAR's switch and capacitor. model/fit.py fits every parameter at the corner from
block decks biased by cells/ref.spice, with the core extracted, and compares the model's step with the
transistors'. Its own settling is a project row, and the planted fault miller_cap_oversized is aimed at it.

## Sign-off

The project's sign-off is the command `signoff`, which this project needs. It is installed on the machine and is
not part of this repository. `signoff run signoff/core.toml` holds the drawn core to zero DRC errors (the kit's
KLayout deck and Magic's full rules), an LVS match and one DC row on the core alone (boost_ratio, from
benches/blocks/core_boost_law.spice), and plants the layout fault. `signoff run signoff/driver.toml` runs every
bench of the locked rows and of the project's own rows at every corner and on the mismatch samples, with the core
extracted. It judges each figure against signoff/driver.limits.toml, an equal copy of the specification's locked
limits that the command compares itself, and plants the circuit faults of tests/faults/. `signoff run
signoff/ranges.toml` runs, at crossings of the supply and temperature ranges that are not locked corners, the rows
pm and pm_boost at two (the fast corner's low passives at 1.62 V, cold and hot) and slew_rise at one (ss at 1.98 V,
85 C, with res and cap high). Its last line is the verdict, and **only
SIGNOFF PASS is signed off**. Today core ends in SIGNOFF PASS, and driver and ranges in SIGNOFF OPEN, because
everything that fails is on signoff/pending.

## Commands

    make layout   # the drawn core, build/gds/core.gds (layout/core.py, KLayout's Python: $PYTHON_EXE)
    make sim      # every bench of a locked row at tt_27C_1v80, figures printed
    make model    # the Verilog-A model, build/model/driver.osdi (OpenVAF)
    make check    # the tests as CI runs them: pytest, the drawn core, the model, the three sign-offs, signoff/pending
    make sweep    # settling against step size and position on the model, doc/sweep.md (not CI)

`make blocks` runs the block benches at typical, and `make plots` draws the datasheet's plots (it needs
matplotlib). `make crossings` runs every block bench and the step, loop and boost benches once at the crossings of
the specification's ranges (crossings/driver.toml) and writes doc/crossings.md. It is neither a sign-off nor part
of CI.

`bash .ci/run` installs what the checks use (make, patch and python3-venv from Debian; NumPy and pytest from PyPI
into a virtual environment under build/venv, which then comes first on PATH, so a distribution's python3 that refuses
pip serves as well) and runs `make check`. It needs ngspice, Magic, netgen, KLayout's Python module, OpenVAF, the
sky130A kit under $PDK_ROOT and `signoff` on the machine. A whole run of `bash .ci/run` on a clean clone of commit
691ea6b, with an empty HOME, took 27.9 min of wall time (161 CPU-minutes) on 8 cores: the driver's rows 896 s, with
the model bench at five corners and the step bench on ten samples at tt, ss, sf and ff, its faults 562 s, and the
rows of signoff/ranges.toml 161 s.

## Layout of the repository

cells/ holds one block a file in hand-written SPICE, and layout/core.py draws the core. model/ holds the
Verilog-A model, its fit (fit.py, the model bench, with its block decks in model/fit/), its step decks and the
sweep (sweep.py). benches/ holds the row benches, which are plain ngspice decks, and the SAR front end, and
benches/blocks/ holds the block benches. measure/ holds the Python measurements (slew, settling, overshoot, gain and
phase margin, t95 with its floor, sample error, offset), which tests/ tests. sizing/ holds the gm/Id tables and
each block's sizing.

signoff/ holds the locked copy of the limits (driver.limits.toml), the cells, the core's view and the benches
(benches.toml), the driver's configuration with its faults and own rows (driver.toml), the crossings kept with rows
(ranges.toml), the drawn core's configuration (core.toml) and the pending list. crossings/ holds the crossings'
configuration and runner. tests/faults/ holds the planted faults, which are a start-up that never fires, a swapped
net in the detector in schematic and layout alike, an inverted SAR clock in the sample bench, a Miller capacitor
drawn four times too large (the model's fault) and a sense unit's drain strapped to o1 in the layout.

doc/ holds the documents. doc/datasheet.md is the datasheet, doc/design_review.rst the design review table (each
finding, its severity and what covers it) and doc/failures.md each design failure with its cause and fix.
doc/crossings.md and doc/sweep.md are the generated records of the crossings and of the settling sweep, and
doc/plots/ holds the datasheet's plots with the scripts that draw them.
