# sessile-driver: datasheet

Micropower unity-gain ADC driver for a SAR's 5 pF sampling capacitor, SKY130 (sky130A), 1.62 to 1.98 V, -20 to
85 C. Product IP: a transistor-level subcircuit (cells/driver.spice and the cells it names), its drawn core
(layout/core.py) and a behavioural model (model/driver.va).

Every figure below names the run that made it and says whether it comes from the **extracted** core (the core drawn
by layout/core.py, extracted with capacitance, inside the otherwise schematic driver), the **schematic**, or the
**model**. "Sign-off run" is `signoff run signoff/driver.toml` on commit 94c382e, the circuit as now (the locked
rows, worst over each corner's conditions: vcm 0.5, 0.9 and 1.3 V, switch closed and open). Its model bench gave no
figure, since the compiled model (build/model/driver.osdi, which `make model` writes) was missing from that tree, and
the model's figures come from the model bench on commit 583e77c, the same circuit (see The behavioural model).
Corners: tt_27C_1v80; ss_m20C_1v62 with res and cap high; sf_m20C_1v62; ff_85C_1v98 with res and cap low;
fs_85C_1v98.

## What it is and how it works

A two-stage Miller amplifier in unity gain, in subthreshold at about 15 uA. Alone it would slew under 1 V/us, so its
first stage uses **dynamic tail biasing**: a slew detector reads the input pair's imbalance through sense units (a
fifth of each side's current) and runs a ratio test on the two sense currents. Rectifier A fires while the inp side's
sense current exceeds 6 times the inn side's, past a dead zone of two bias units, rectifier B while the inn side's
exceeds 4 times the inp side's, past one unit, and the rectified excess, 24 times over, pulls on the pair's tail,
bounded by a clamp mirrored from the reference (about 6 times the rest tail) through a diode, feed and mirror built
for matching, since the slew at the slow corner follows the clamp. The boost flows only while the pair is overdriven
and lets go while the off side still carries a share of the tail, so it fades before the pair balances. At rest the
detector is off and the loop is an ordinary two-stage amplifier. The rest tail (2 uA at tt) comes from a local gate
line whose diode a follower on inp holds at the tail's own drain voltage, so it keeps its current at the bottom of
the input range, and the tail node's swing stays off the shared bias line. The second stage is a push-pull
common-source output (PMOS 210/1.5 lvt, NMOS 45/0.75) biased by a floating translinear (Monticelli) class-AB pair,
compensated by Cc 2.25 pF (cap_mim_m3_1) and Rz 21 kOhm (res_high_po) from the output to the PMOS gate, with Cn 0.2
pF (cap_mim_m3_1) from the NMOS gate to the output. A beta-multiplier reference with a start-up that turns itself off
sets every bias (IU = 0.25 uA at tt).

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
each corner's figure is the worst over its conditions. The loop and boost benches measure the closed loop by double
injection at the out-to-inn wire, so that out carries inn's gate as in use. The boosted margin at sf_m20C_1v62, vcm
1.3 V, misses the limit and stays listed in signoff/pending (see Design failures, items 51 to 57).

| parameter | limit | tt (typ) | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | fs_85C_1v98 | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain (loop bench) | >= 70 | 75.65 | 73.06 | 70.74 | 73.92 | 70.81 | 70.74 | 75.65 | dB |
| phase margin at rest (loop bench) | >= 55 | 65.8 | 67.3 | 61.9 | 62.1 | 67.0 | 61.9 | 67.3 | deg |
| phase margin, tail at its largest boost (boost bench) | >= 55 | 61.2 | 64.6 | **54.4, missed** | 56.3 | 65.3 | 54.4 | 65.3 | deg |
| slew rate, rising, 10-90% (step bench) | >= 2 | 3.49 | 2.46 | 3.02 | 5.00 | 3.92 | 2.46 | 5.00 | V/us |
| slew rate, falling, 10-90% (step bench) | >= 2 | 3.20 | 2.29 | 3.28 | 3.35 | 2.77 | 2.29 | 3.35 | V/us |
| settling to 1 mV, 0.5 to 1.3 V (step bench) | <= 2.5 | 0.69 | 0.90 | 0.53 | 0.35 | 0.92 | 0.35 | 0.92 | us |
| settling to 1 mV, 1.3 to 0.5 V (step bench) | <= 2.5 | 0.93 | 0.85 | 1.03 | 0.80 | 0.96 | 0.80 | 1.03 | us |
| sample error after a 2.5 us track (sample bench) | <= 1 | 0.016 | 0.024 | 0.018 | 0.009 | 0.005 | 0.005 | 0.024 | mV |
| NMOS gate recovery after the rising step (step bench) | <= 1.0 | 0.28 | 0.35 | 0.34 | 0.23 | 0.24 | 0.23 | 0.35 | us |
| boosted tail's peak over its DC clamp (step bench) | <= 1.3 | 1.22 | 1.19 | 1.18 | 1.26 | 1.25 | 1.18 | 1.26 | x |
| re-fire after the boost's end (step bench) | <= 0.2 | 0.022 | 0.016 | 0.022 | 0.018 | 0.021 | 0.016 | 0.022 | uA |
| lobes over 1 mV after the boost's end (step bench) | <= 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |
| rest tail at 0.5 V input over that at 1.3 V (step bench) | >= 0.9 | 0.99 | 1.03 | 0.99 | 0.98 | 0.99 | 0.98 | 1.03 | x |
| reference start-up, 95% (startup bench) | <= 20 | 9.3 | 10.4 | 10.6 | 8.5 | 8.4 | 8.4 | 10.6 | us |
| quiescent current (idle bench) | <= 20 at tt | 16.86 | | | | | | | uA |
| input offset, sigma of 40 samples (offset bench) | <= 1.5 | 0.925 | | | | | | | mV |

Mismatch, ten fixed-seed samples at each of three corners (step and idle benches, sign-off run, core extracted;
each sample must hold the limit):

| figure (limit) | tt_27C_1v80 | ss_m20C_1v62 | sf_m20C_1v62 |
|---|---|---|---|
| rising slew (>= 2 V/us) | 3.23 to 4.06 | 2.28 to 3.03 | 2.78 to 3.71 |
| falling slew (>= 2 V/us) | 3.02 to 3.33 | 2.32 to 2.82 | 3.12 to 3.53 |
| rising settling (<= 2.5 us) | 0.62 to 0.97 | 0.78 to 1.22 | 0.49 to 0.96 |
| falling settling (<= 2.5 us) | 0.73 to 1.01 | 0.89 to 1.21 | 0.67 to 1.14 |
| re-fire (<= 0.2 uA, tt) | 0.019 to 0.081 | | |
| lobes over 1 mV (<= 1, tt) | 0 to 1 | | |
| return past final (stretch 0.5 mV) | 2.6 to 13.4 | 0.66 to 2.5 | 1.7 to 6.6 |
| idle current (<= 20 uA, tt) | 15.8 to 19.4 (mean 17.3, sigma 1.1) | | |

At ff_85C_1v98 the ten samples show at most one lobe over 1 mV (a stretch row). The spread of the settling times
over the ten tt samples (sigma over mean) is 14.5% rising and 9.3% falling, against a stretch of 5%. Of the other
stretch goals, 1.5 us settling is met at every corner and on every sample, the 1.0 mV offset is met on these 40
samples, and the return is over 0.5 mV at every corner (see the step's table below). The idle current's worst sample
has 0.6 uA of margin. The redrawn core's devices take other mismatch draws than the core before it, so its samples
are not the same ones.

## Quiescent current at every corner

Idle bench (`signoff sim signoff/driver.toml idle` at the five corners on commit 583e77c, `--out build/w21/blk` for
tt and `build/w21/idle_CORNER` for the others, core extracted): 16.86 uA at tt_27C_1v80, 12.79 at ss_m20C_1v62, 13.25
at sf_m20C_1v62, 22.94 at ff_85C_1v98, 21.76 at fs_85C_1v98. The figure is the mean supply current over the last 10
us of a 50 us rest in unity gain at 0.9 V, and the SAR's clock inverters, on their own supply, are not counted. Only
tt is a row (iq_tt, at most 20 uA). Of the current at tt, the output stage takes 8.3 uA with an ideal bias unit
(blk_abbias), and the floating class-AB pair and its stacks, the first stage with its detector and the tail's local
line (0.5 uA), and the reference the rest. Over ten mismatch samples at tt (sign-off run) the idle current is 15.8 to
19.4 uA, mean 17.3 uA, sigma 1.1 uA; the worst sample is 0.6 uA under the limit.

## Offset and its contributions

The offset bench's sigma over 40 fixed-seed mismatch samples at tt is in the characteristics table above.
Budget from the DC sensitivity of the whole driver to each device's threshold times the kit's mismatch sigma
(`python3 sizing/core.py --offset` on commit 583e77c, schematic, tt, vcm 0.9 V):

| contribution | sigma (mV) |
|---|---|
| load mirror, output side (pair_xm3) | 0.677 |
| load mirror, diode side (pair_xm4) | 0.669 |
| input pair, inp side (pair_xm1) | 0.426 |
| input pair, inn side (pair_xm2) | 0.425 |
| class-AB pg source and its reference (abbias_xps, xpl) | 0.151, 0.150 |
| class-AB sinks (abbias_xsg1, xsl1) | 0.087, 0.085 |
| sense units (pair_xm1s, xm2s) | 0.072, 0.070 |
| systematic, no mismatch | 0.325 |
| total (root sum of squares) | 1.17 |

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
| tt_27C_1v80 | 105.4 | 93.0 | 1.40 | 166 | 258 |
| ss_m20C_1v62 | 108.8 | 94.0 | 1.06 | 139 | 209 |
| sf_m20C_1v62 | 98.9 | 85.9 | 1.38 | 161 | 230 |
| ff_85C_1v98 | 104.5 | 93.0 | 1.83 | 221 | 325 |
| fs_85C_1v98 | 114.8 | 102.9 | 1.37 | 186 | 303 |

(`signoff sim signoff/driver.toml noise` at the five corners, `--out build/w21/blk`, core extracted, on commit
583e77c.)

The noise on the capacitor is what the SAR samples: it includes the switch's kT/C (28.8 uVrms for 5 pF at 27 C) and
the driver's density near the loop's crossover, which the closed loop does not cut. 0.21 to 0.33 mVrms is a
sizeable part of an LSB at 12 bits on 1.8 V (0.44 mV); the specification sets no noise limit.

The input-referred figure is integrated only up to the closed-loop bandwidth, because above it the input-referred
density grows as the gain falls. The noise on the capacitor is integrated up to 1 GHz, well past the switch's RC
pole with the 5 pF (about 40 MHz), where the density has fallen below 1 nV/rtHz. Below the lower edge of 1 Hz the
flicker noise is slow drift rather than noise between samples. The switch's charge kick as it opens is not noise and
is left out.

## Step on the capacitor: the boost's end

Step bench (sign-off run, core extracted): 0.5 to 1.3 V and back from 1 kOhm with 20 ns edges, switch closed.
measure/step.py takes each figure against a running extreme from the edge's 50% crossing (design review, R4-9).
The onset is the time from the input edge to the tail's last rise through half its DC clamp before its peak (the
input edge's own kick on the tail in its first 30 ns is left out), the release how far the output is still
short of its final value when the tail is back within 0.1 uA of rest (negative once past it), the return the
largest excursion of either sign from the final value after the output first reaches it, and nb's kick the largest
move of the shared bias line within 2 us of the edge.

| figure | tt | ss_m20C_1v62 | sf_m20C_1v62 | ff_85C_1v98 | fs_85C_1v98 |
|---|---|---|---|---|---|
| overshoot on the rising edge (mV) | 0.77 | 0.83 | 0.12 | 0.08 | 1.32 |
| undershoot after the rising boost's end (mV) | 0.83 | 0.87 | 0.14 | 0.89 | 1.34 |
| overshoot below final on the falling edge (mV) | 3.2 | 0.8 | 3.3 | 17.8 | 11.8 |
| rebound of the falling edge (mV) | 3.3 | 0.9 | 3.4 | 18.3 | 11.8 |
| return past final, rising / falling (mV) | 0.77 / 3.2 | 0.83 / 0.83 | 0.12 / 3.3 | 0.08 / 17.8 | 1.32 / 11.8 |
| boost onset, rising / falling (ns) | 34 / 93 | withheld / 91 | 40 / 124 | 35 / 96 | 35 / 73 |
| boost release, rising / falling (mV short of final) | 44 / 10 | 43 / 18 | 29 / 30 | 30 / 0 | 60 / 5 |
| boosted tail's peak, rising / falling (uA) | 14.3 / 13.8 | 10.9 / 11.0 | 12.1 / 11.6 | 19.4 / 18.2 | 16.8 / 16.2 |
| DC clamp of the tail (uA) | 11.8 | 9.2 | 10.2 | 15.4 | 13.5 |
| rest tail at 0.5 / 1.3 V input (uA) | 2.12 / 2.14 | 1.69 / 1.64 | 1.81 / 1.83 | 2.81 / 2.86 | 2.48 / 2.50 |
| nb's kick, rising / falling edge (mV) | 1.08 / 0.26 | 1.00 / 0.34 | 0.99 / 0.31 | 1.20 / 0.36 | 1.17 / 0.29 |

At ss the rising onset is withheld: the input edge's kick runs into the boost over half the clamp. Over the ten
mismatch samples (same run): the rising onset spans 32 to 51 ns at tt (one sample withheld) and 31 to 50 ns at ss
(four withheld), the rising release 33 to 73 mV at tt and 34 to 72 mV at ss, the falling release 5 to 14 mV at tt
and 9 to 32 mV at ss. nb's kick on the rising edge is about twice what it was on the circuit before this one (0.54 to
0.60 mV, commit b7b3727); on this one rectifier A's dead-zone device, gated by nb with its drain on xa, is twice as
wide, and no run has separated that cause. On an earlier circuit (commit df166c3, the step bench on ten samples at
ss) the rising onset spanned 42 to 217 ns and the rest tail at 0.5 V was 0.76 to 0.83 of that at 1.3 V; nb's kick
was 2.2 to 2.9 mV at the five corners. The
boost lets go while the off side still carries a share of the tail, so its end no longer kicks the loop (design
review, R4-1 and R4-2). At the fast hot corner the falling slew's current in Rz still throws the output 18 mV past
final as the slew ends; no locked row bounds it, and the return's stretch row prints it. The plot below is from the
sign-off run's step bench at the five corners (doc/plots/step.py, core extracted).

![Step on the sampling capacitor at the five corners](plots/step.png)

## Loop gain at rest and boosted

![Loop gain and phase at rest and with the tail at its largest boost](plots/loop.png)

From the loop and boost benches at each corner on commit 583e77c (`signoff sim signoff/driver.toml loop boost
--corner CORNER --out build/signoff/plots_loop/CORNER`, then doc/plots/loop.py; core extracted), the loop of least
phase margin among vcm 0.5, 0.9 and 1.3 V and switch closed and open; the red line is the 55 degree limit. The loop
is measured closed, by a voltage and a current injected at the out-to-inn wire, so that out drives inn's gate as in
use. Unity-gain frequency (same runs, over vcm and both switch states): at rest 0.89 to 0.92 MHz at tt, 0.71 to 0.72
at ss, 0.85 to 0.88 at sf, 1.11 to 1.15 at ff, 0.89 to 0.91 at fs; boosted 1.51 to 2.40 MHz at tt, 0.98 to 1.95 at
ss, 1.47 to 2.30 at sf, 2.09 to 2.87 at ff, 1.44 to 2.22 at fs. The least boosted margin is at sf, vcm 1.3 V, under
the limit (characteristics table above).

Two crossings of the supply and temperature ranges with the fast corner's low passives are kept with the rows pm
and pm_boost in signoff/ranges.toml, which CI runs (`signoff run signoff/ranges.toml` on commit 583e77c, core
extracted):

| corner | gain at rest (dB) | pm at rest (deg) | pm boosted (deg) |
|---|---|---|---|
| ff_m20C_1v62_rclow (ff, 1.62 V, -20 C, res and cap low) | 73.59 | 60.3 | 53.6 |
| ff_85C_1v62_rclow (ff, 1.62 V, 85 C, res and cap low) | 71.28 | 60.6 | 54.3 |

Both boosted margins miss the limit and stay listed in signoff/pending.

## Settling against step size and position (model)

This sweep was made on an earlier circuit and model (commit e9b33ea, before the ratio detector's present form, the
tail's local line and the matched clamp) and was not run again on this one; its figures describe that circuit.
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

`make crossings` (crossings/run.py, not CI and not a sign-off; core extracted), run on commit 583e77c: each row bench
and block bench once at seven crossings of the ranges (ss hot at 1.62 V; ff cold at 1.98 V and hot at 1.62 V; sf
hot at 1.62 V; fs cold at 1.62 V; ss cold at 1.62 V with res and cap low; ff hot at 1.98 V with res and cap high),
the step bench also on ten mismatch samples at each, with tt as the reference column; the crossings' record,
doc/crossings.md, has every figure of that run. Worst over the crossings:

| parameter | limit | worst | where |
|---|---|---|---|
| slew rate, rising | >= 2 V/us | 2.23 | ff_85C_1v98_rchigh |
| slew rate, falling | >= 2 V/us | 2.26 | ff_85C_1v98_rchigh |
| settling, rising | <= 2.5 us | 1.07 | ff_85C_1v98_rchigh |
| settling, falling | <= 2.5 us | 1.11 | ff_85C_1v98_rchigh |
| open-loop gain | >= 70 dB | 71.0 | ff_85C_1v62, vcm 1.3 V |
| phase margin at rest | >= 55 deg | 59.3 | ss_m20C_1v62_rclow, vcm 0.5 V |
| phase margin boosted | >= 55 deg | 56.1 | ss_m20C_1v62_rclow, vcm 1.3 V |
| NMOS gate recovery | <= 1.0 us | 0.35 | ff_85C_1v98_rchigh |
| rising slew, 10 mismatch samples | >= 2 V/us | 2.04 | ff_85C_1v98_rchigh |
| falling slew, 10 mismatch samples | >= 2 V/us | 2.15 | ff_85C_1v98_rchigh |
| re-fire, 10 mismatch samples | <= 0.2 uA | 0.041 | ss_85C_1v62 |
| lobes over 1 mV, 10 mismatch samples | <= 1 | **3, missed** | ss_85C_1v62 |
| tail peak over clamp | <= 1.3 | 1.26 | ss_m20C_1v62_rclow |
| rest tail at 0.5 V over 1.3 V | >= 0.9 | 0.98 | sf_85C_1v62 |

At ff hot with res and cap high the reference's current is low and Cc and Rs are high, so the ratio test lets go
nearest the 90% level; with rectifier A at a ratio of 6 over two units the nominal point and all ten samples rise
at 2 V/us or more. One sample at ss hot, 1.62 V, rings three lobes over 1 mV on its falling edge; the same sample
with rectifier A as it was before rings the same three (the step deck with the extracted netlist edited in place),
so it stays in signoff/pending as a finding at a crossing (see Design failures, item 61). A third crossing, ss hot at
1.98 V with res and cap high, is kept with the row slew_rise in signoff/ranges.toml: 2.036 V/us (`signoff run
signoff/ranges.toml` on commit 583e77c, core extracted).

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

Agreement with the transistors on the step bench's step (`signoff sim signoff/driver.toml model` at the five corners
on commit 583e77c, `--out build/w21/model`, core extracted; model against transistors, rising / falling settling to
1 mV):

| corner | model (us) | transistors (us) | settle_err_pct (limit 15) |
|---|---|---|---|
| tt_27C_1v80 | 0.975 / 0.838 | 0.686 / 0.931 | 42.2, missed |
| ss_m20C_1v62 | 1.257 / 0.858 | 0.902 / 0.856 | 39.4, missed |
| sf_m20C_1v62 | 1.057 / 0.968 | 0.530 / 1.031 | 99.4, missed |
| ff_85C_1v98 | 0.766 / 0.788 | 0.353 / 0.796 | 117.4, missed |
| fs_85C_1v98 | 0.969 / 0.935 | 0.917 / 0.958 | 5.7 |

**The model misses the agreement row at four corners**; it stays open in signoff/pending. It was fitted and
tuned on an earlier circuit, where it met the row at tt, ss and fs (9.7, 5.2 and 3.1%) and missed at sf and ff
(35.6 and 22.3%; see Design failures, items 26 to 29 and 42). The circuits since settle their rising edge 20 to 35%
faster at tt, ss and ff (the tail keeps its current at 0.5 V input and nb no longer holds the output), and the
model has neither the tail's local line nor its falling edge's earlier release, so its rising settling runs long.
Its falling edge follows the transistors within 11% at every corner. Use it for the course of
a step and for trends, not for a 1 mV settling figure, until its next fit.

The model's own settling is a project row (model_settle_rise and model_settle_fall in the results), and the planted
fault miller_cap_oversized (Cc drawn 68 x 66 um) is aimed at it. Under that fault the refitted model settles in
4.24 us at tt (model bench on a patched copy of commit 280dc44, not CI; CI runs the fault at the five corners).

## Block benches

`signoff sim signoff/driver.toml BENCH` at the five locked corners (tt / ss / sf / ff / fs), run while designing and
not in CI. The core's benches (blk_core_law, blk_core_step, blk_core_ac) run its extracted netlist, on commit 583e77c
(`--out build/w21/blk`); the others are schematic, on commit d907267 (`--out
build/signoff/blk5`), and their cells (ref, abbias, outstage, the SAR's switch) are unchanged since.

| bench | figure | tt | ss | sf | ff | fs |
|---|---|---|---|---|---|---|
| blk_switch_ron | worst Ron over 0.5 to 1.3 V (ohm) | 282 | 759 | 558 | 191 | 220 |
| blk_ref_startup | reference current (uA) | 0.251 | 0.200 | 0.221 | 0.327 | 0.286 |
| blk_ref_startup | start-up current once running (nA) | 17 | 1.0 | 0.8 | 66 | 59 |
| blk_abbias | output quiescent current, ideal IU (uA) | 8.34 | 7.45 | 6.86 | 9.36 | 10.33 |
| blk_abbias | Vsg(MP) (mV) / smallest stack headroom (mV) | 440 / 585 | 613 / 294 | 663 / 217 | 252 / 894 | 199 / 792 |
| blk_core_law | largest boosted tail (uA) / ratio to rest | 12.5 / 5.73 | 9.69 / 5.69 | 10.4 / 5.72 | 16.9 / 5.75 | 14.8 / 5.72 |
| blk_core_law | dead zone, A / B (mV of input) / core's rest current (uA) | 97 / 51 / 5.2 | 90 / 44 / 3.8 | 89 / 49 / 4.2 | 113 / 63 / 7.3 | 115 / 57 / 6.5 |
| blk_core_step | boost build-up / decay (us) | 0.11 / 0.09 | 0.20 / 0.11 | 0.13 / 0.10 | 0.08 / 0.07 | 0.10 / 0.07 |
| blk_core_ac | gm1 at rest / boosted (uS); mirror pole (MHz) | 15.1 / 33.1; 1.84 | 12.9 / 29.3; 1.69 | 14.5 / 32.9; 1.91 | 17.6 / 37.7; 1.96 | 15.4 / 32.7; 1.73 |

blk_core_law sweeps the input slowly; the dead zone is the input at which each rectifier starts to boost: A's,
at a ratio of 6 over 2 IU, needs about 1.9 times B's input at a ratio of 4 over one IU.

## Drawn core

layout/core.py (klayout.db; `make layout` writes build/gds/core.gds, not committed) draws the core: the pair and its
sense units in two common-centroid rows with dummies, the two degeneration resistors side by side, the load
interdigitated, each detector side about its small sense diodes with its rectifier's sinks beside them (each side's
unused sink places hold shorted dummies), the clamp under its hold capacitor with its diode's series strings spread
among its units, the tail row about its local diode with the tail's local line right of the resistors, tap rings.
Its cell is 72.8 x 145.6 um, 10,600 um2. `signoff run signoff/core.toml` on commit 583e77c: zero DRC errors (the
kit's KLayout deck and Magic), LVS match, boost_ratio 5.69 (ss) to 5.75 (ff), the planted layout fault caught. The
other blocks are schematic; their devices' gate area is in cells/*.spice, and the Miller capacitor alone is 34 x 33
um.

![The drawn core](plots/core_layout.png)
