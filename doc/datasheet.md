# sessile-driver: datasheet

Micropower unity-gain ADC driver for a SAR's 5 pF sampling capacitor, SKY130 (sky130A), 1.62 to 1.98 V, -20 to
85 C. Product IP: a transistor-level subcircuit (cells/driver.spice and the cells it names), its drawn core
(layout/core.py) and a behavioural model (model/driver.va).

Every figure below names the run that made it and says whether it comes from the **extracted** core (the core drawn
by layout/core.py, extracted with capacitance, inside the otherwise schematic driver), the **schematic**, or the
**model**. "Sign-off run" is `signoff run signoff/driver.toml` on commit e9fe121 (the locked rows, worst over each
corner's conditions: vcm 0.5, 0.9 and 1.3 V, switch closed and open). Corners: tt_27C_1v80; ss_m20C_1v62 with res
and cap high; sf_m20C_1v62; ff_85C_1v98 with res and cap low.

## What it is and how it works

A two-stage Miller amplifier in unity gain, in subthreshold at about 15 uA. Alone it would slew under 1 V/us, so its
first stage uses **dynamic tail biasing**: a slew detector reads the input pair's imbalance through sense units (a
fifth of each side's current), rectifies it past a dead zone of about 25 mV of input, and pulls up to 60 times that
excess out of the pair's tail, bounded by a clamp mirrored from the reference (about 6 times the rest tail). The
boost flows only while the pair is overdriven. At rest the detector is off and the loop is an ordinary two-stage
amplifier. The second stage is a push-pull common-source output (PMOS 210/1.5 lvt,
NMOS 45/0.75) biased by a floating translinear (Monticelli) class-AB pair, compensated by Cc 2.6 pF (cap_mim_m3_1)
and Rz 19 kOhm (res_high_po) from the output to the PMOS gate only. A beta-multiplier reference with a start-up that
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

Sign-off run (core extracted, the rest schematic). "typ" is tt_27C_1v80; min and max are over the four corners;
each corner's figure is the worst over its conditions.

| parameter | limit | tt (typ) | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | min | max | unit |
|---|---|---|---|---|---|---|---|---|
| open-loop DC gain (loop bench) | >= 70 | 77.3 | 74.7 | 71.9 | 75.9 | 71.9 | 77.3 | dB |
| phase margin at rest (loop bench) | >= 55 | 71.9 | 73.5 | 67.4 | 69.0 | 67.4 | 73.5 | deg |
| phase margin, tail at its largest boost (boost bench) | >= 55 | 63.4 | 67.6 | 57.1 | 55.9 | 55.9 | 67.6 | deg |
| slew rate, rising, 10-90% (step bench) | >= 2 | 3.44 | 2.38 | 2.96 | 4.95 | 2.38 | 4.95 | V/us |
| slew rate, falling, 10-90% (step bench) | >= 2 | 2.19 | 2.04 | 2.32 | 7.73 | 2.04 | 7.73 | V/us |
| settling to 1 mV, 0.5 to 1.3 V (step bench) | <= 2.5 | 0.84 | 1.11 | 1.08 | 1.03 | 0.84 | 1.11 | us |
| settling to 1 mV, 1.3 to 0.5 V (step bench) | <= 2.5 | 1.16 | 1.50 | 1.10 | 0.96 | 0.96 | 1.50 | us |
| sample error after a 2.5 us track (sample bench) | <= 1 | 0.015 | 0.031 | 0.018 | 0.008 | 0.008 | 0.031 | mV |
| NMOS gate recovery after the rising step (step bench) | <= 1.0 | 0.48 | 0.61 | 0.53 | 0.39 | 0.39 | 0.61 | us |
| boosted tail's peak over its DC clamp (step bench) | <= 1.3 | 1.18 | 1.18 | 1.17 | 1.20 | 1.17 | 1.20 | x |
| reference start-up, 95% (startup bench) | <= 20 | 7.9 | 9.0 | 9.2 | 6.9 | 6.9 | 9.2 | us |
| quiescent current (idle bench) | <= 20 at tt | 14.53 | | | | | | uA |
| input offset, sigma of 40 samples (offset bench) | <= 1.5 | 1.078 | | | | | | mV |

Mismatch at tt, 10 fixed-seed samples each (step and idle benches, same run): rising slew at least 3.23 V/us,
falling at least 2.03 V/us, rising settling at most 1.30 us, falling at most 1.23 us, idle current at most 16.6 uA.
Of the stretch goals (1.5 us settling, 1.0 mV offset), settling is met except on the falling edge at ss (1.505 us),
and offset is missed.

## Quiescent current at every corner

Idle bench (`signoff sim signoff/driver.toml idle --corner C`, core extracted; the circuit of commit ae88db5, which
has not changed since): 14.53 uA at tt_27C_1v80, 10.93 at ss_m20C_1v62, 11.42 at sf_m20C_1v62, 19.85 at
ff_85C_1v98. The figure is the mean supply current over the last 10 us of a 50 us rest in unity gain at 0.9 V, and
the SAR's clock inverters, on their own supply, are not counted. Only tt is a row (iq_tt, at most 20 uA). Of the 14.5 uA at tt: output stage 8.4, first stage and
detector about 4.0 (the tail 2.0, the detector's rest branches 1.75), class-AB bias 0.9, reference about 1.0.

## Offset and its contributions

The offset bench's sigma over 40 fixed-seed mismatch samples at tt is in the characteristics table above.
Budget from the DC sensitivity of the whole driver to each device's threshold times the kit's mismatch sigma
(`python3 sizing/core.py --offset`, schematic, tt, vcm 0.9 V):

| contribution | sigma (mV) |
|---|---|
| load mirror, output side (pair_xm3) | 0.637 |
| load mirror, diode side (pair_xm4) | 0.629 |
| input pair, inp side (pair_xm1) | 0.419 |
| input pair, inn side (pair_xm2) | 0.418 |
| class-AB pg source and its reference (abbias_xps, xpl) | 0.075 each |
| class-AB sinks (abbias_xsg, xsl) | 0.072, 0.069 |
| sense units (pair_xm1s, xm2s) | 0.059, 0.056 |
| systematic, no mismatch | 0.064 |
| total (root sum of squares) | 1.09 |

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
| tt_27C_1v80 | 81.8 | 70.8 | 1.28 | 153 | 327 |
| ss_m20C_1v62 | 80.3 | 68.3 | 0.97 | 115 | 262 |
| sf_m20C_1v62 | 75.3 | 63.7 | 1.35 | 160 | 280 |
| ff_85C_1v98 | 84.3 | 73.6 | 1.70 | 207 | 403 |

The noise on the capacitor is what the SAR samples: it includes the switch's kT/C (28.8 uVrms for 5 pF at 27 C) and
the driver's density peaking near 170 nV/rtHz around 2 MHz, near the loop's crossover, which the closed loop does
not cut. 0.26 to 0.40 mVrms is a sizeable part of an LSB at 12 bits on 1.8 V (0.44 mV); the specification sets no
noise limit.

The input-referred figure is integrated only up to the closed-loop bandwidth, because above it the input-referred
density grows as the gain falls. The noise on the capacitor is integrated up to 1 GHz, well past the switch's RC
pole with the 5 pF (about 40 MHz), where the density has fallen below 1 nV/rtHz. Below the lower edge of 1 Hz the
flicker noise is slow drift rather than noise between samples, and at tt the band below 1 kHz holds only about
4 uVrms of the total. The switch's charge kick as it opens is not noise and is left out.

## Step on the capacitor: overshoot and undershoot

Step bench (sign-off run, core extracted): 0.5 to 1.3 V and back from 1 kOhm with 20 ns edges, switch closed.

| figure | tt | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| overshoot on the rising edge (mV) | 7.1 | 0.05 | 13.2 | 23.9 |
| undershoot on the falling edge (mV) | 15.8 | 6.7 | 8.2 | 38.5 |
| boosted tail's peak, rising / falling (uA) | 13.6 / 13.2 | 10.3 / 9.9 | 11.4 / 11.1 | 18.6 / 18.1 |
| DC clamp of the tail (uA) | 11.5 | 8.7 | 9.8 | 15.6 |

At the start of each edge the output stage moves the output ahead of the Miller loop through ng, which Cc (on pg
only) does not hold, and the loop then catches up. With the boost bounded in transient the capacitor no longer rings.
The first circuit, whose boost overshot its clamp, went 93 mV over and 181 mV under, and the same over-boost made its
falling slew of 11 to 16.5 V/us. The plot below is from `make plots` (the step bench at the four
corners, core extracted).

![Step on the sampling capacitor at the four corners](plots/step.png)

## Loop gain at rest and boosted

![Loop gain and phase at rest and with the tail at its largest boost](plots/loop.png)

From `make plots`: the loop and boost benches at each corner (core extracted), the loop of least phase margin
among vcm 0.5, 0.9 and 1.3 V and switch closed and open; the red line is the 55 degree limit. Unity-gain frequency (same run,
loop and boost benches' ugf figures, over vcm and switch state): at rest 0.80 to 0.90 MHz at tt, 0.60 to 0.72 at
ss, 0.80 to 0.87 at sf, 1.02 to 1.12 at ff; boosted 1.5 to 2.7 MHz at tt, 1.0 to 2.2 at ss, 1.6 to 2.4 at sf, 1.9
to 2.3 at ff (gm1 grows 2.4 times while the tail grows about 6 times). At ff, vcm 1.3 V the ng doublet sits at the
boosted crossover and leaves the least boosted margin. The doublet comes from the floating pair, through which ng
follows pg at 0.59 to 0.95 of its swing with a pole at 1.0 (ff) to 2.4 MHz (ss), 1.7 MHz at tt (blk_outstage_ac,
schematic), and the Rz zero covers it.

## Settling against step size and position (model)

`make sweep` (model/sweep.py; not CI), recorded in "Settling against step size and position" (doc/sweep.md): **the model** at the four corners, every step size
from 0.1 to 0.8 V and every position with both ends in 0.5 to 1.3 V (36 steps, 72 edges a corner), fitted at each
corner by the model bench on commit 36920cd (the sweep's own script then carried the two changes that adbc028
committed: its steps at 20 us, and reusing the fits); and **the transistors** (step bench's circuit, core extracted) at six
of the same steps at tt and ss. Worst settling to 1 mV over all sizes, positions and both edges:

| corner | model, worst (us) | at | transistors, worst of their points (us) |
|---|---|---|---|
| tt_27C_1v80 | 1.35 | 0.5 V from 0.5 V, falling | 1.16 (0.8 V from 0.5 V, falling) |
| ss_m20C_1v62 | 1.63 | 0.8 V from 0.5 V, falling | 1.50 (0.8 V from 0.5 V, falling) |
| sf_m20C_1v62 | 1.29 | 0.8 V from 0.5 V, falling | not run |
| ff_85C_1v98 | 1.16 | 0.8 V from 0.5 V, falling | not run |

No point passes 2.5 us. The full step at the bottom of the range is the worst case on both sources: the falling
edge ends at 0.5 V, where the tail node's headroom caps the boost. Small steps (0.1 V) never boost; the model and
transistors agree there within 16% on the rising edge and within 42% on the falling one (ss); on larger steps the
model is up to 52% slow on the rising edge (the sweep's record lists every pair), as at the model's own agreement row.

![Settling against step size and position](plots/sweep.png)

## Crossings of the specification's ranges

`make crossings` (crossings/run.py, not CI and not a sign-off; core extracted), run on commit e9fe121 (the circuit and benches as now): each row
bench and block bench once at eight crossings of the ranges (ss hot at 1.62 V; ff cold at 1.98 V and hot at 1.62 V;
sf hot at 1.62 V; fs cold at 1.62 V and hot at 1.98 V; ss cold at 1.62 V with res and cap low; ff hot at 1.98 V
with res and cap high). Worst over the eight (the crossings' record, doc/crossings.md, has every figure):

| parameter | limit | worst at a crossing | where |
|---|---|---|---|
| slew rate, rising | >= 2 V/us | 2.96 | fs_m20C_1v62 |
| slew rate, falling | >= 2 V/us | 2.25 | fs_m20C_1v62 |
| settling, rising | <= 2.5 us | 1.55 | ff_85C_1v98_rchigh |
| settling, falling | <= 2.5 us | 1.43 | ff_85C_1v98_rchigh |
| open-loop gain | >= 70 dB | 73.0 | ff_85C_1v62 |
| phase margin at rest | >= 55 deg | 68.0 | ss_m20C_1v62_rclow |
| phase margin boosted | >= 55 deg | 58.1 (no margin, no figure at fs_85C_1v98) | ss_m20C_1v62_rclow |
| NMOS gate recovery | <= 1.0 us | **1.07, missed** | ff_85C_1v98_rchigh |
| falling slew, 10 mismatch samples | >= 2 V/us | **1.71, missed** | ff_85C_1v98_rchigh (and 1.94 at fs_m20C_1v62) |
| tail peak over clamp | <= 1.3 | 1.23 | ss_m20C_1v62_rclow |

The three misses (pm_boost at fs 85 C 1.98 V, ng recovery at ff hot with res and cap high, the falling slew under
mismatch there and at fs cold) stay in signoff/pending with their attempts outside the core (see Design failures,
Crossings of the specification's ranges). Mending them needs a change in the drawn core.

## The behavioural model

model/driver.va (OpenVAF, continuous time: no cross, timer, transition, idtmod or absdelay) holds
sessile_core (inp, inn, o1: the degenerated pair with its knee, the load mirror's gate line, the two rectifiers
and their nodes, the boost law with its clamp, headroom, overshoot and lags), sessile_out (pg, out: the floating
class-AB pair, MP and MN by EKV laws, pg's and ng's capacitances, Cc and Rz, the output's capacitance) and
sar_track (Ron through 0.5, 0.9, 1.3 V into the sampling capacitance). A driver is one sessile_core and one
sessile_out joined at o1 = pg (model/step_model.spice). `make model` compiles it; model/fit.py (the model bench,
`signoff sim signoff/driver.toml model --corner C`) fits every parameter at the corner from block decks
(model/fit/*.spice, biased by cells/ref.spice, core extracted) and prints them as p_NAME with the settling times.

Agreement with the transistors on the step bench's step (the model bench in the CI run of commit 7ed186f, core
extracted; model against transistors, rising / falling settling to 1 mV):

| corner | model (us) | transistors (us) | settle_err_pct (limit 15) |
|---|---|---|---|
| tt_27C_1v80 | 1.231 / 1.337 | 0.842 / 1.158 | 46.2, missed |
| ss_m20C_1v62 | 1.484 / 1.635 | 1.107 / 1.505 | 34.0, missed |
| sf_m20C_1v62 | 1.072 / 1.289 | 1.075 / 1.098 | 17.4, missed |
| ff_85C_1v98 | 0.858 / 1.158 | 1.032 / 0.961 | 20.5, missed |

**The model does not meet the agreement row**; it stays open in signoff/pending with its four recorded attempts
(see Design failures, The behavioural model). Its output side agrees with the transistors within 3.5% when the core is on
transistors (hand runs at tt and ss); its first stage misses at the end of the slew, where whether the detector
stops at once on a few mV of overshoot decides 0.3 to 0.4 us of the 1 mV settling time. Use it for trends (the
settling sweep), not for a settling figure closer than about 50%.

The model's own settling is a project row (model_settle_rise and model_settle_fall in the results), and the planted
fault miller_cap_oversized (Cc drawn 72 x 72 um) is aimed at it. Under that fault the refitted model settles in
4.6 us at tt.

## Block benches

`signoff sim signoff/driver.toml BENCH` at the four locked corners (tt / ss / sf / ff), run while designing and not
in CI. The core's benches (blk_core_law, blk_core_step, blk_core_ac) run its extracted netlist on this circuit. The
other rows are schematic figures of the first circuit, whose blocks did not change.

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

## Drawn core

layout/core.py (klayout.db; `make layout` writes build/gds/core.gds, not committed) draws the core: the pair and its
sense units in two common-centroid rows with dummies, the two degeneration resistors side by side, the load
interdigitated, each detector side common-centroid about its diodes, the clamp under its hold capacitor, tap rings.
Its cell is 73.2 x 144.5 um, 10,580 um2. signoff/core.toml: zero DRC errors (the kit's KLayout deck and Magic),
LVS match, boost_ratio 5.69 (ss) to 6.18 (ff). The other blocks are schematic; their devices' gate area is in
cells/*.spice, and the Miller capacitor alone is 36 x 36 um.

![The drawn core](plots/core_layout.png)
