# sessile-driver: datasheet

Micropower unity-gain ADC driver for a SAR's 5 pF sampling capacitor, SKY130 (sky130A), 1.62 to 1.98 V, -20 to
85 C. Product IP: a transistor-level subcircuit (cells/driver.spice and the cells it names), its drawn core
(layout/core.py) and a behavioural model (model/driver.va).

Every figure below names the run that made it and says whether it comes from the **extracted** core (the core drawn
by layout/core.py, extracted with capacitance, inside the otherwise schematic driver), the **schematic**, or the
**model**. "Sign-off run" is `signoff run signoff/driver.toml` on commit @COMMIT@ (the locked rows, worst over each
corner's conditions: vcm 0.5, 0.9 and 1.3 V, switch closed and open). Corners: tt_27C_1v80; ss_m20C_1v62 with res
and cap high; sf_m20C_1v62; ff_85C_1v98 with res and cap low.

## What it is and how it works

A two-stage Miller amplifier in unity gain, in subthreshold at about 15 uA. Alone it would slew under 1 V/us, so its
first stage uses **dynamic tail biasing**: a slew detector reads the input pair's imbalance through sense units (a
fifth of each side's current), rectifies it past a dead zone of about 25 mV of input, and pulls up to 60 times that
excess out of the pair's tail, bounded by a clamp mirrored from the reference (about 6 times the rest tail). The
boost flows only while the pair is overdriven; at rest the detector is off and the loop is an ordinary two-stage
amplifier with 70 to 72 degrees of margin. The second stage is a push-pull common-source output (PMOS 210/1.5 lvt,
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

@TABLE@

## Quiescent current at every corner

@IQ@

## Offset and its contributions

@OFFSET@

## Reference start-up

@STARTUP@

## Input-referred noise (an estimate from a small-signal analysis)

@NOISE@

## Step on the capacitor: overshoot and undershoot

@STEP@

![Step on the sampling capacitor at the four corners](plots/step.png)

## Loop gain at rest and boosted

![Loop gain and phase at rest and with the tail at its largest boost](plots/loop.png)

@LOOP@

## Settling against step size and position (model)

@SWEEP@

![Settling against step size and position](plots/sweep.png)

## Crossings of the specification's ranges

@CROSSINGS@

## The behavioural model

@MODEL@

## Drawn core

@LAYOUT@

![The drawn core](plots/core_layout.png)
