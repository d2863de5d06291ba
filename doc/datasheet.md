# sessile-driver: datasheet

Micropower unity-gain ADC driver for a SAR's 5 pF sampling capacitor, SKY130 (sky130A), 1.62 to 1.98 V, -20 to
85 C. Product IP: a transistor-level subcircuit (cells/driver.spice and the cells it names), its drawn core
(layout/core.py) and a behavioural model (model/driver.va).

Every figure below names the run that made it and says whether it comes from the **extracted** core (the core drawn
by layout/core.py, extracted with capacitance, inside the otherwise schematic driver), the **schematic**, or the
**model**. "Sign-off run" is `signoff run signoff/driver.toml` in a CI run of commit a58a0c6 (the locked rows, worst
over each corner's conditions: vcm 0.5, 0.9 and 1.3 V, switch closed and open). Corners: tt_27C_1v80; ss_m20C_1v62
with res and cap high; sf_m20C_1v62; ff_85C_1v98 with res and cap low; fs_85C_1v98.

## What it is and how it works

A two-stage Miller amplifier in unity gain, in subthreshold at about 15 uA. Alone it would slew under 1 V/us, so its
first stage uses **dynamic tail biasing**: a slew detector reads the input pair's imbalance through sense units (a
fifth of each side's current) and runs a ratio test on the two sense currents. Rectifier A fires while the inp
side's sense current exceeds 8 times the inn side's, rectifier B while the inn side's exceeds 3 times the inp
side's, each past a dead zone of one bias unit, and the rectified excess, 24 times over, pulls on the pair's tail,
bounded by a clamp mirrored from the reference (about 6 times the rest tail). The boost flows only while the pair
is overdriven and lets go while the off side still carries a share of the tail, so it fades before the pair
balances. At rest the detector is off and the loop is an ordinary two-stage amplifier. The second stage is a
push-pull common-source output (PMOS 210/1.5 lvt, NMOS 45/0.75) biased by a floating translinear (Monticelli)
class-AB pair, compensated by Cc 2.25 pF (cap_mim_m3_1) and Rz 21 kOhm (res_high_po) from the output to the PMOS
gate, with Cn 0.2 pF (cap_mim_m3_1) from the NMOS gate to the output. A beta-multiplier reference with a start-up that
turns itself off sets every bias (IU = 0.25 uA at tt).

```
   inp --1k--> [ core: pair + sense units + load + slew detector -> tail ] --o1/pg--> [ abbias ] --pg, ng--> [ outstage ] --> out
   inn <----------------------------------------------------------------------------------------------------------------+
   out --> transmission gate (the SAR's) --> 5 pF
```

## Pins (`driver vdd vss inp inn out tail`)

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp | input | non-inverting input, 0.5 to 1.3 V, from a source of up to 1 kOhm |
| inn | input | inverting input; tie to out for unity gain |
| out | output | to the SAR's sampling switch and capacitor |
| tail | test | the input pair's common source; leave open (the boost bench forces it) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| input range (settling rows) | 0.5 | | 1.3 | V |
| source resistance at inp | | 1 | | kOhm |
| load | | 5 pF behind a transmission gate of at most 1 kOhm (benches/sar_front.spice) | | |

## Electrical characteristics at the locked corners

Sign-off run (core extracted, the rest schematic). "typ" is tt_27C_1v80; min and max are over the five corners;
each corner's figure is the worst over its conditions.

| parameter | limit | tt (typ) | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | fs_85C_1v98 | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain (loop bench) | >= 70 | 75.6 | 73.1 | 70.7 | 74.0 | 70.9 | 70.7 | 75.6 | dB |
| phase margin at rest (loop bench) | >= 55 | 66.9 | 68.8 | 63.2 | 63.4 | 68.8 | 63.2 | 68.8 | deg |
| phase margin, tail at its largest boost (boost bench) | >= 55 | 62.6 | 66.0 | 56.2 | 57.9 | 67.4 | 56.2 | 67.4 | deg |
| slew rate, rising, 10-90% (step bench) | >= 2 | 3.09 | 2.46 | 2.79 | 3.57 | 3.18 | 2.46 | 3.57 | V/us |
| slew rate, falling, 10-90% (step bench) | >= 2 | 3.40 | 2.07 | 3.40 | 3.56 | 2.88 | 2.07 | 3.56 | V/us |
| settling to 1 mV, 0.5 to 1.3 V (step bench) | <= 2.5 | 0.76 | 0.98 | 0.59 | 0.56 | 1.03 | 0.56 | 1.03 | us |
| settling to 1 mV, 1.3 to 0.5 V (step bench) | <= 2.5 | 0.95 | 1.23 | 1.02 | 1.07 | 1.01 | 0.95 | 1.23 | us |
| sample error after a 2.5 us track (sample bench) | <= 1 | 0.090 | 0.152 | 0.102 | 0.050 | 0.074 | 0.050 | 0.152 | mV |
| NMOS gate recovery after the rising step (step bench) | <= 1.0 | 0.35 | 0.42 | 0.43 | 0.31 | 0.31 | 0.31 | 0.43 | us |
| boosted tail's peak over its DC clamp (step bench) | <= 1.3 | 1.19 | 1.17 | 1.15 | 1.22 | 1.23 | 1.15 | 1.23 | x |
| re-fire after the boost's end (step bench) | <= 0.2 | 0.024 | 0.021 | 0.022 | 0.028 | 0.026 | 0.021 | 0.028 | uA |
| lobes over 1 mV after the boost's end (step bench) | <= 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |
| reference start-up, 95% (startup bench) | <= 20 | 9.3 | 10.4 | 10.6 | 8.5 | 8.4 | 8.4 | 10.6 | us |
| quiescent current (idle bench) | <= 20 at tt | 16.15 | | | | | | | uA |
| input offset, sigma of 40 samples (offset bench) | <= 1.5 | 1.089 | | | | | | | mV |

Mismatch at tt, 10 fixed-seed samples each (step and idle benches, same run): rising slew at least 2.33 V/us,
falling at least 3.25 V/us, rising settling at most 0.97 us, falling at most 1.00 us, re-fire at most 0.036 uA, at
most one lobe over 1 mV, idle current at most 19.3 uA. The spread of the settling times over the ten samples
(sigma over mean) is 10.8% rising and 6.3% falling, against a stretch of 5%. Of the other stretch goals (1.5 us
settling, 1.0 mV offset), settling is met at every corner and offset is missed.

## Quiescent current at every corner

Idle bench (sign-off run, core extracted): 16.15 uA at tt_27C_1v80, 12.28 at ss_m20C_1v62, 12.71 at sf_m20C_1v62,
21.95 at ff_85C_1v98, 20.84 at fs_85C_1v98. The figure is the mean supply current over the last 10 us of a 50 us
rest in unity gain at 0.9 V, and the SAR's clock inverters, on their own supply, are not counted. Only tt is a row
(iq_tt, at most 20 uA). Of the current at tt, the output stage takes 8.3 uA with an ideal bias unit
(blk_abbias), and the floating class-AB pair and its stacks, the first stage with its detector and the reference
the rest.

## Offset and its contributions

The offset bench's sigma over 40 fixed-seed mismatch samples at tt is in the characteristics table above.
Budget from the DC sensitivity of the whole driver to each device's threshold times the kit's mismatch sigma
(`python3 sizing/core.py --offset`, schematic, tt, vcm 0.9 V):

| contribution | sigma (mV) |
|---|---|
| load mirror, output side (pair_xm3) | 0.666 |
| load mirror, diode side (pair_xm4) | 0.658 |
| input pair, inp side (pair_xm1) | 0.423 |
| input pair, inn side (pair_xm2) | 0.423 |
| class-AB pg source and its reference (abbias_xps, xpl) | 0.157 each |
| class-AB sinks (abbias_xsg1, xsl1) | 0.090, 0.088 |
| sense units (pair_xm1s, xm2s) | 0.068, 0.066 |
| systematic, no mismatch | 0.292 |
| total (root sum of squares) | 1.16 |

The load mirror dominates, and its 240 um2 a side is set by this budget (see Design failures, Whole driver).

## Reference start-up

The startup bench times the reference current to 95% of its final value from the start of a 10 us supply ramp, and
gives no figure below an absolute floor. Its times are in the characteristics table. Once the reference runs, the
start-up branch turns itself off, and its remaining current is in the block benches' table (blk_ref_startup).
The start-up is a single path, so a slip in any of its three parts leaves the reference at zero past the 20 us of
the start-up row. blk_ref_zero holds the copy without start-up at zero for its 40 us at every corner, and leakage
alone lifts a reference whose start-up never fires only after about 36 us at ff 85 C (blk_ref_startup with XMS3's
gate tied to vss) and after milliseconds at tt.

## Input-referred noise (an estimate from a small-signal analysis)

**An estimate from a small-signal analysis**: ngspice has no periodic noise analysis and its devices are silent in
transient, so benches/noise.spice takes .noise about the operating point with the switch closed, in unity gain,
vcm 0.9 V, the 1 kOhm source made noiseless (it adds 4.07 nV/rtHz at 27 C). `signoff sim signoff/driver.toml noise
--corner C`, core extracted.

| corner | density at 1 kHz (nV/rtHz) | at 100 kHz (nV/rtHz) | closed-loop -3 dB (MHz) | input-referred, 1 Hz to -3 dB (uVrms) | on the 5 pF, 1 Hz to 1 GHz (uVrms) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 108.0 | 95.3 | 1.32 | 150 | 236 |
| ss_m20C_1v62 | 110.6 | 95.6 | 1.03 | 127 | 193 |
| sf_m20C_1v62 | 99.9 | 87.0 | 1.34 | 153 | 213 |
| ff_85C_1v98 | 107.3 | 95.7 | 1.72 | 195 | 296 |
| fs_85C_1v98 | 118.6 | 106.4 | 1.27 | 168 | 276 |

(`signoff sim signoff/driver.toml noise` at the five corners, `--out build/signoff/blk5`, core extracted, on
commit d907267, the circuit as now.)

The noise on the capacitor is what the SAR samples: it includes the switch's kT/C (28.8 uVrms for 5 pF at 27 C) and
the driver's density near the loop's crossover, which the closed loop does not cut. 0.19 to 0.30 mVrms is a
sizeable part of an LSB at 12 bits on 1.8 V (0.44 mV); the specification sets no noise limit.

The input-referred figure is integrated only up to the closed-loop bandwidth, because above it the input-referred
density grows as the gain falls. The noise on the capacitor is integrated up to 1 GHz, well past the switch's RC
pole with the 5 pF (about 40 MHz), where the density has fallen below 1 nV/rtHz. Below the lower edge of 1 Hz the
flicker noise is slow drift rather than noise between samples. The switch's charge kick as it opens is not noise and
is left out.

## Step on the capacitor: the boost's end

Step bench (sign-off run, core extracted): 0.5 to 1.3 V and back from 1 kOhm with 20 ns edges, switch closed.
measure/step.py takes each figure against a running extreme from the edge's 50% crossing (design review, R4-9).

| figure | tt | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | fs_85C_1v98 |
|---|---|---|---|---|---|
| overshoot on the rising edge (mV) | 0.81 | 0.66 | 0.01 | 0.35 | 1.67 |
| undershoot after the rising boost's end (mV) | 1.03 | 0.87 | 0.18 | 0.59 | 1.86 |
| overshoot below final on the falling edge (mV) | 4.9 | 3.9 | 3.4 | 46.8 | 17.1 |
| rebound of the falling edge (mV) | 5.3 | 4.3 | 3.7 | 48.7 | 17.5 |
| boosted tail's peak, rising / falling (uA) | 14.5 / 14.4 | 10.8 / 10.6 | 12.0 / 11.9 | 19.9 / 19.8 | 17.3 / 17.4 |
| DC clamp of the tail (uA) | 12.1 | 9.2 | 10.4 | 16.3 | 14.1 |

Over the ten mismatch samples at tt: undershoot after the rising boost 0.5 to 3.4 mV, rebound 2.0 to 9.0 mV. The
boost now lets go while the off side still carries a share of the tail, so its end no longer kicks the loop; the
drawn core before this circuit undershot 61 to 76 mV there and rebounded 190 to 220 mV on the falling edge
(design review, R4-1 and R4-2). At the fast hot corner the falling edge still dives past its final value and comes
back 49 mV; no row bounds it. The plot below is from `make plots` (the step bench at the five corners, core
extracted).

![Step on the sampling capacitor at the five corners](plots/step.png)

## Loop gain at rest and boosted

![Loop gain and phase at rest and with the tail at its largest boost](plots/loop.png)

From `make plots`: the loop and boost benches at each corner (core extracted), the loop of least phase margin
among vcm 0.5, 0.9 and 1.3 V and switch closed and open; the red line is the 55 degree limit. Unity-gain
frequency (sign-off run, loop and boost benches' ugf figures over vcm, open loop): at rest 0.80 to 0.88 MHz at tt,
0.60 to 0.71 at ss, 0.79 to 0.86 at sf, 1.02 to 1.10 at ff, 0.77 to 0.86 at fs; boosted 1.35 to 2.40 MHz at tt,
0.86 to 1.93 at ss, 1.36 to 2.29 at sf, 1.88 to 2.88 at ff, 1.29 to 2.22 at fs (gm1 grows 2.3 times while the tail
grows about 6 times, blk_core_ac). The least boosted margin is at sf, vcm 1.3 V.

## Settling against step size and position (model)

`make sweep` (model/sweep.py; not CI), recorded in "Settling against step size and position" (doc/sweep.md):
**the model** at four of the corners (tt, ss, sf, ff), every step size from 0.1 to 0.8 V and every position with both
ends in 0.5 to 1.3 V (36 steps, 72 edges a corner), fitted at each corner by the model bench on commit e9b33ea; and
**the transistors** (step bench's circuit, core extracted) at six of the same steps at tt and ss. Worst settling to
1 mV over all sizes, positions and both edges:

| corner | model, worst (us) | at | transistors, worst of their points (us) |
|---|---|---|---|
| tt_27C_1v80 | 1.02 | 0.8 V from 0.5 V, falling | 0.97 (0.4 V from 0.9 V, rising) |
| ss_m20C_1v62 | 1.23 | 0.8 V from 0.5 V, falling | 1.23 (0.8 V from 0.5 V, falling) |
| sf_m20C_1v62 | 1.06 | 0.8 V from 0.5 V, falling | not run |
| ff_85C_1v98 | 0.96 | 0.1 V from 1.2 V, falling | not run |

No point passes 2.5 us. At the 24 transistor points of tt and ss (twelve a corner), the model agrees within 11% at
21 of them; it is 22% fast on the 0.4 V rising step from 0.9 V at both corners and 36% fast on the 0.1 V rising
step from 0.5 V at ss (the sweep's record lists every pair).

![Settling against step size and position](plots/sweep.png)

## Crossings of the specification's ranges

`make crossings` (crossings/run.py, not CI and not a sign-off; core extracted), run on commit eb7eb1c (the circuit
as now): each row bench and block bench once at eight crossings of the ranges (ss hot at 1.62 V; ff cold at 1.98 V
and hot at 1.62 V; sf hot at 1.62 V; fs cold at 1.62 V; ss cold at 1.62 V with res and cap low; ff hot at 1.98 V
with res and cap high), with tt as the reference column. Worst over the eight (the crossings' record,
doc/crossings.md, has every figure):

| parameter | limit | worst at a crossing | where |
|---|---|---|---|
| slew rate, rising | >= 2 V/us | **1.89, missed** | ff_85C_1v98_rchigh |
| slew rate, falling | >= 2 V/us | 2.43 | ff_85C_1v98_rchigh |
| settling, rising | <= 2.5 us | 1.28 | ff_85C_1v98_rchigh |
| settling, falling | <= 2.5 us | 1.15 | ff_85C_1v98_rchigh |
| open-loop gain | >= 70 dB | 71.1 | ff_85C_1v62 |
| phase margin at rest | >= 55 deg | 63.3 | ss_m20C_1v62_rclow |
| phase margin boosted | >= 55 deg | 58.0 | ss_m20C_1v62_rclow |
| NMOS gate recovery | <= 1.0 us | 0.45 | ff_85C_1v98_rchigh |
| rising slew, 10 mismatch samples | >= 2 V/us | **1.64, missed** | ff_85C_1v98_rchigh |
| falling slew, 10 mismatch samples | >= 2 V/us | 2.38 | ff_85C_1v98_rchigh |
| re-fire, 10 mismatch samples | <= 0.2 uA | **0.40, missed** | ff_85C_1v98_rchigh |
| tail peak over clamp | <= 1.3 | 1.23 | ss_85C_1v62 |

The findings of the crossings on the earlier core (pm_boost at fs 85 C 1.98 V, now a locked corner; ng recovery and
the falling slew under mismatch at ff hot with res and cap high and at fs cold) are met on this one. The misses at
ff hot with res and cap high, where the reference's current is low and Cc and Rs are high, so the ratio test lets
go with the output about 100 mV short, stay in signoff/pending with three recorded attempts (see Design failures,
item 41).

## The behavioural model

model/driver.va (OpenVAF, continuous time: no cross, timer, transition, idtmod or absdelay) holds sessile_core
(inp, inn, o1: the degenerated pair with its knee, the tail node's charge, the two sense diodes on their nodes,
their N copies, the two ratio tests on their rectifier nodes with their dead zones, the boost through the clamp and
the tail node's headroom, the load mirror on its gate line with its loss of Vsd), sessile_out (pg, out: the
floating class-AB pair with its gate lines vbp and vbn as nodes, MP and MN by EKV laws with their drain-voltage
gain, the nodes' capacitances, Cc, Rz and Cn) and sar_track (Ron through 0.5, 0.9, 1.3 V into the sampling
capacitance). Its header states the equations. A driver is one sessile_core and one sessile_out joined at o1 = pg
(model/step_model.spice). `make model` compiles it; model/fit.py (the model bench, `signoff sim
signoff/driver.toml model --corner C`) fits every parameter at the corner from block decks (model/fit/*.spice,
biased by cells/ref.spice, o1 held at the corner's rest level of pg, core extracted), in closed form or by least
squares on their curves, and the detector's four node capacitances by a simplex search of at most 40 runs of the
model's first stage on the block step's inputs; it prints them as p_NAME with the settling times. A corner's bench
takes about 70 s.

Agreement with the transistors on the step bench's step (sign-off run, core extracted; model against transistors,
rising / falling settling to 1 mV):

| corner | model (us) | transistors (us) | settle_err_pct (limit 15) |
|---|---|---|---|
| tt_27C_1v80 | 0.835 / 1.018 | 0.761 / 0.949 | 9.7 |
| ss_m20C_1v62 | 1.030 / 1.231 | 0.979 / 1.233 | 5.2 |
| sf_m20C_1v62 | 0.803 / 1.059 | 0.592 / 1.017 | 35.6, missed |
| ff_85C_1v98 | 0.469 / 0.832 | 0.564 / 1.071 | 22.3, missed |
| fs_85C_1v98 | 1.059 / 1.027 | 1.028 / 1.008 | 3.1 |

At two crossings (`signoff sim crossings/driver.toml model --corner C`, outside CI, same commit): ss_85C_1v62
0.827 / 0.998 against 1.028 / 0.934 (19.6%), ff_m20C_1v98 0.739 / 1.067 against 0.742 / 1.002 (6.4%).

**The model misses the agreement row at sf and ff**; it stays open in signoff/pending with its five recorded
attempts (see Design failures, items 26 to 29 and 42). There, features of about a millivolt near the 1 mV band
decide 20 to 35% of the settling time: at sf the model holds 1.6 mV short on the rising edge where the transistors
are within 0.3 mV, and at ff the transistors keep a slow tail of a few mV on the rising edge and come back 1.7 mV
past final on the falling one. The slew, the boost's timing and the first tens of mV of the approach follow the
transistors at every corner. Use it for trends and for the course of a step, not for a 1 mV settling figure
closer than about 35% at the fast-N corners.

The model's own settling is a project row (model_settle_rise and model_settle_fall in the results), and the planted
fault miller_cap_oversized (Cc drawn 68 x 66 um) is aimed at it. Under that fault the refitted model settles in
4.36 us at tt (model bench on a patched copy, not CI).

## Block benches

`signoff sim signoff/driver.toml BENCH` at the five locked corners (tt / ss / sf / ff / fs; `--out
build/signoff/blk5`, on commit d907267 with the block benches' Rs replica already at 14 kOhm, as committed in
ed2a7cc), run while designing and not in CI. The core's benches (blk_core_law,
blk_core_step, blk_core_ac) run its extracted netlist; the others are schematic.

| bench | figure | tt | ss | sf | ff | fs |
|---|---|---|---|---|---|---|
| blk_switch_ron | worst Ron over 0.5 to 1.3 V (ohm) | 282 | 759 | 558 | 191 | 220 |
| blk_ref_startup | reference current (uA) | 0.251 | 0.200 | 0.221 | 0.327 | 0.286 |
| blk_ref_startup | start-up current once running (nA) | 17 | 1.0 | 0.8 | 66 | 59 |
| blk_abbias | output quiescent current, ideal IU (uA) | 8.34 | 7.45 | 6.86 | 9.36 | 10.33 |
| blk_abbias | Vsg(MP) (mV) / smallest stack headroom (mV) | 440 / 585 | 613 / 294 | 663 / 217 | 252 / 894 | 199 / 792 |
| blk_core_law | largest boosted tail (uA) / ratio to rest | 12.6 / 6.37 | 9.11 / 6.07 | 10.4 / 6.08 | 17.7 / 6.63 | 15.2 / 6.64 |
| blk_core_law | dead zone (mV of input) / core's rest current (uA) | 37 / 4.5 | 33 / 3.3 | 38 / 3.7 | 45 / 6.2 | 39 / 5.6 |
| blk_core_step | boost build-up / decay (us) | 0.15 / 0.08 | 0.18 / 0.10 | 0.18 / 0.09 | 0.14 / 0.06 | 0.14 / 0.07 |
| blk_core_ac | gm1 at rest / boosted (uS); mirror pole (MHz) | 14.5 / 33.4; 1.72 | 12.5 / 29.4; 1.58 | 14.1 / 33.2; 1.81 | 16.8 / 38.3; 1.84 | 14.5 / 33.2; 1.59 |

The dead zone is the smaller of the two sides' (blk_core_law sweeps the input slowly; A's ratio of 8 needs about
twice B's input).

## Drawn core

layout/core.py (klayout.db; `make layout` writes build/gds/core.gds, not committed) draws the core: the pair and its
sense units in two common-centroid rows with dummies, the two degeneration resistors side by side, the load
interdigitated, each detector side about its small sense diodes with its rectifier's sinks beside them (side B's
unused sink places hold shorted dummies), the clamp under its hold capacitor, tap rings. Its cell is 72.1 x
141.9 um, 10,227 um2. `signoff run signoff/core.toml` in the same CI run: zero DRC errors (the kit's KLayout
deck and Magic), LVS match, boost_ratio 6.07 (ss) to 6.63 (ff). The other blocks are schematic; their devices' gate
area is in cells/*.spice, and the Miller capacitor alone is 34 x 33 um.

![The drawn core](plots/core_layout.png)
