# Design failures

Each failure met while designing sessile-driver: what failed, its cause, and the fix. Figures name the run that
showed them; items 1 to 21 are from the schematic (before the core was drawn); from item 22 on each says whether
the core was simulated as its schematic or extracted from layout/core.py.

## Reference (cells/ref.spice)

1. **Start-up injector from pb into nb.** It tied pb to nb and so held the P and N diodes in series, which needs
   1.84 V at ss cold; the reference crept up only after the start-up let go (15 us, benches/blocks/ref_startup.spice
   at ss_m20C_1v62). Fix: the injector pulls pb to vss and puts nothing into nb.
2. **A one-unit nb diode charged the consumers' gates too slowly** (about 1.3 pF of unit gates in the start-up
   bench). Fix: the nb line is four diode units fed by four P units (4 IU), a quarter of the impedance.
3. **A four-device pull-up in the start-up starved during the ramp**: nb leaks up to 0.2-0.3 V before the start-up
   fires, and the chain fired 2 us late at ss cold (benches/blocks/ref_startup.spice). Fix: three devices in series.
4. **The trapezoidal rule left a phantom current** of 35 nA in the start-up at ss after it fired, a ringing that
   the operating point does not have (benches/blocks/ref_startup.spice). Fix: the reference's block benches use
   Gear integration.

## Sampling front end (benches/sar_front.spice)

5. **The first switch sizing took a 1 um device's conductance**, whose narrow-width effect overstated the width
   needed: a 38 um PMOS where 27 um meets Ron, with more charge kick. Fix: sized from a 10 um device.

## Core (cells/pair.spice, cells/det.spice)

6. **Soft clamp.** With a detector output of k = 30 the clamp node rose only about 2 Ut, so the largest tail ran
   4.7 to 7.1 times the rest tail over the corners (benches/blocks/core_boost_law.spice). The 5 um wide clamp
   devices also failed to scale against the 1 um nb unit. Fix: unit-width clamp instances and k = 120: 5.8 to 5.9
   times at every corner.
7. **Slow boost build-up**, 0.82 us at ss (core_boost_step.spice): a small rectified current charged a large output
   gate through about 0.5 V. Fix: a short-channel lvt output with a quarter of the gate area; 0.24 us.
8. **The boost kicked nb.** As the boost started, the clamp devices left triode and their channel charge lifted nb
   by 42 mV, driving the tail to 18.8 uA at ss (twice the clamp) for about 1 us (core_boost_step.spice) and disturbing every block on nb.
   Fix: the clamp's gates on their own line, fed from nb through res_high_po and held by a MIM capacitor.
9. **Tail headroom at 0.5 V input at ss**: 63 mV with 10 um pair units, and the rest tail lost 20%. Fix (in part):
   20 um units, 78 mV (core_boost_law.spice).

## Class-AB bias and output stage (cells/abbias.spice, cells/outstage.spice)

10. **Quiescent current moved 3.4 times over the corners** (5.1 to 17.5 uA, benches/blocks/abbias_iq.spice) with the
    P translinear loop at L = 0.5 um: DIBL of the floating PMOS (Vsd 0.45 to 1.2 V) against the stack diodes (Vsd =
    Vsg). Fix: L = 1 um for the whole P loop; 1.3 times.
11. **Mirrors did not scale with width at l = 4**: a 4/4 nfet carried 1.38 times the share of four w = 1 units (1.51
    at ss), an 8/4 pfet 0.59 times. Fix: mirrors and stacks built from repeated unit instances.
12. **5 nA of systematic imbalance at o1** (0.26 mV at the input), from channel-length modulation between the local
    P diode and the pg source (0.6 V of Vsd difference). Fix: a small lvt diode lifts the local diode's drain to
    about Vsg(MP); 2 nA or less at every corner.
13. **Compensation split between the output gates failed settling** (second review of the plan, case 1): in the
    split-Cc variant of benches/blocks/outstage_step.spice ng climbs to 1.07 V on the rising edge and takes 1.9 to
    4.2 us to recover; rising settling 2.2 to 4.4 us, over 2.5 us at tt and ff. Fix: Cc and Rz from out to pg only.

## Whole driver (schematic, signoff sim at the four locked corners)

14. **First cut of the whole driver: gain, falling slew and offset short.** The first whole-driver run gave gain 62.4 dB at sf vcm
    1.3 (headroom of M1 under pg), 66-71 dB elsewhere; slew_fall 1.40 V/us at ss (the boost starts 0.3 us after the
    falling edge, and near 0.5 V the tail node reaches 0.04 V, so Id Rs at the boosted current cuts the boost);
    offset sigma 1.74 mV (12 samples at tt; the load's share, since the kit's coefficient applies per device).
    Fix (second pass): load L 4 um (240 um2 a side, its Vsg tracking Vsg(MP)), Rs 12 kOhm, pair units 14/3.5, MP
    210/1.5 and the P loop at L 1.5, MN 45/0.75 and the N loop at L 0.75, Cc 2.6 pF, rectifier gain 2 with k = 60:
    gain at least 71.9 dB, slew_fall 2.06 V/us at ss, offset sigma 1.00 mV on 40 samples (items 15 to 20 below).
15. **Degeneration resistors in the load mirror latched the loop.** About 90 kOhm in series with each load source
    (meant to cut the load's offset share and line its diode up with o1) capped the current the mirror can push
    into o1 at about Vsg(MP)/R, so the first stage could not turn MP off: at vcm 1.3 at three corners the loop's
    operating point sat boosted and latched (M1 in triode, output at 1.46 V; loop bench). Fix: no resistors; a longer
    load (L = 4 um, W/L 15) gives the same Vsg match with o1.
16. **A four times larger pair (40/5) lost 20 to 30 degrees of phase margin** (loop and boost benches): the pair's Cgs over the source node,
    which Rs lifts, makes a pole at (1 + gm Zs)/(Cgs Zs) near 10 MHz. Fix: the same area, only the W/L changed (14/3.5).
17. **The loop bench's operating point failed at sf, vcm 1.3** for variants with a load W/L of 10/4 or less together
    with a rectifier gain of 2: gmin and source stepping failed and ngspice fell back to a transient operating point
    with inn away from out. Fix: more headroom at the top, from the wider MP and the W/L-4 pair.
18. **Halving the dead-zone current (IU/2) dropped pm_boost to 39-41 deg** at sf and ff, vcm 1.3: with the tail forced
    to its boosted value (boost bench) the imbalance crossed Idz, so the detector conducted inside the small-signal loop. Fix: Idz
    kept at one unit (IU).
19. **MP at L = 1.5 um with Cc 33 x 33 um and Rz 23 kOhm gave pm_boost 50-54 deg** (boost bench; more capacitance on pg), and the
    larger Rz let MN overdrive the output on falling edges. Fix: Cc 2.6 pF (36 x 36 um) and Rz 19 kOhm.
20. **MN at L = 1 um (48/1) cost 2.5 deg and upset the N translinear loop**: its larger gate lowered the ng pole and the
    loop's balance moved, the output current falling to 6.8 uA at tt and 4.9 at sf (abbias_iq.spice, loop bench). Fix: L = 0.75 um over the whole N
    loop at the first cut's W/L.
21. **The clamp's gate-line capacitor slowed the start-up and made the falling slew bimodal.** With 3.2 pF on ncl the
    whole-driver start-up took 17.9 us at ss (the capacitor, charging through 370 kOhm from nb, drew nb down and held
    the reference at about 45%), and the falling slew in the step bench swung between 1.9 and 9 V/us over ss and tt
    at -20, 27 and 85 C (1.90 V/us at ss 27 C, under the limit); 1.8 pF gave 1.95 V/us at ss_m20C_1v62. Fix: 0.8 pF:
    startup 12.5 us at ss; slew rise at least 3.5 and fall at least 10.8 V/us at the same nine points (signoff sim step
    --corner ss,sf,tt --at temp=-20,27,85). The boosted tail now peaks near 1.5 times the clamp for about 0.2 us.

## The bounded boost and the drawn core (review of the first circuit, R3-1 to R3-4)

22. **The clamp did not hold in transient (R3-1).** The 40 clamp units (nfet_01v8 1/4, gates on ncl, fed from nb
    through 370 kOhm and held by 0.8 pF) left triode as y rose 0.3 V at each boost; their channel charge kicked ncl
    up 38 mV and the tail reached 20.1 uA against a DC clamp of 11.7 uA at tt (1.71x; 1.69 to 1.77x at the four
    corners), where the boost bench's forced tail gave pm_boost 36 deg (tt) and none at ff. With ncl held by an
    ideal source the peak fell to 13.8 uA, so the kick was the cause. Fix: a local clamp diode (two units fed 2 IU
    by a P mirror from one nb unit) and 40 short units (nfet_01v8 1/0.5), whose channel charge is 1/64 and
    overlap the same as the long units'; the kick falls to 5 mV and the 370 kOhm resistor goes. Unit choice, step
    bench at tt (schematic core): 4/1 units 19.9 uA (overlap of 160 um of width, 23 mV kick), 1/1 14.3 uA,
    1/0.5 13.1 uA, 0.42/0.5 12.4 uA; the 0.42/0.5 clamp spread 8.6 to 28 uA over 10 mismatch samples
    (blk_core_law --samples 10), 1/0.5 with a two-unit diode 10.2 to 15.6 uA. The ratio of the peak to the DC clamp
    is now 1.16 to 1.19 with the core extracted (step bench); the boost bench forces each vcm's DC maximum times it.
23. **With the over-boost gone, the falling slew at ss fell short.** The first circuit's falling slew (11 to
    16.5 V/us) came from the 1.7x over-boost and the ng path driving the output past its target (undershoot up
    to 181 mV). Bounded, the falling edge at ss_m20C_1v62 is a fast drop through ng to about 0.65 V, a rebound to
    0.73 V, and a slow last part near the 0.5 V end, where the tail node is within 0.1 V of vss and the pair
    leaves overdrive, so the boost fades: 2.32 V/us on the schematic core, 1.82 V/us with the core's first
    drawing extracted (step bench). That drawing put 25 to 28 fF of wiring on each rectifier node xa, xb (3 fF
    in the schematic's estimate), 4.5 fF of it coupled to s1, s2, which move the other way; removing it from the
    extracted netlist gave 2.26 V/us. Attempts that did not serve, each on the extracted core at ss_m20C_1v62
    (step bench, with pm_boost from the boost bench where it moved): 44 and 48 clamp units, 1.75 and 1.66 V/us;
    52 units, pm_boost 12.9 deg at sf vcm 1.3 and none at ff vcm 0.9 (the forced tail pushes M2 or the load out
    of saturation); Cc 33 x 33 um, 1.80 V/us; rectifier gain a = 3, 2.02 V/us but pm_boost 33 deg at sf and tt
    (the detector conducts inside the small-signal loop at the forced tail, as item 18); a = 4, 2.14 V/us with
    ng_recover 1.0 us at tt; Rs 10 kOhm, 1.87 V/us; pair units 28/3.5, 1.76 V/us; clamp units 2/0.5, 1.75 V/us;
    50 or 150 fF on ng, 1.71 and 1.58 V/us; 0.1 pF from ng to out, 2.10 V/us but the rising slew fell to 2.12 V/us
    (0.3 pF: 1.33); the dead zone at IU/2, 2.04 V/us, with tt's falling slew flipping to 2.21 V/us and
    ng_recover 0.94 us; Rz 13 kOhm (l = 28), 2.03 V/us with tt flipping to 2.17. The 10-90% falling figure is
    bimodal: where the fast drop passes the 90% level (0.58 V) it reads 5 to 9 V/us, where it stops short the
    slow end sets 2.0 to 2.3 V/us, at tt as well. Fix: item 24.
24. **The rectifier nodes' capacitance trades the falling slew against pm_boost.** Redrawing the detector with
    each side's devices in one cluster and xa, xb as short met1 bars with no track beside them cut their wiring to
    6.5 fF: slew_fall at ss rose to 2.15 V/us, but pm_boost at ff vcm 1.3 fell to 52.8 deg (limit 55), since at
    the forced tail rectifier B conducts (xb at 0.33 V) and its pole, no longer held down by the wiring, sits in
    the loop. Adding capacitance to each node (extracted core, step and boost benches): 5 fF, 55.6 deg and
    2.09 V/us; 8 fF, 56.7 deg and 2.05 V/us; a drawn 8 fF MIM (16 fF in all with its strap), 57.6 deg and
    2.00 V/us. Fix: XCxa, XCxb, cap_mim_m3_1 1.5 x 1.5 um (4.5 fF): pm_boost 56.1 deg at ff, slew_fall 2.04 V/us
    at ss and at least 2.03 V/us over the 10 mismatch samples at tt (signoff run). Both margins are thin.

## Sizes whose history left the cells' comments

25. **Size history formerly beside the devices** (schematic, first circuit; the runs named): the pair at W/L 8
    sat 15 mV lower and left M1 0.12 V of drain headroom under pg at 1.3 V input at sf_m20C_1v62 (0.17 V at W/L 4,
    loop bench); at L 2.5 its gm/gds was 52 there against 100 at L 3.5. Rs at 18 kOhm (gm Rs 0.5) let gm1 grow
    only 2.25x at the clamp and cost the boosted tail its headroom near 0.5 V (6 uA x 18 kOhm); 12 kOhm gives
    2.4x (blk_core_ac). The load at 4 x 10/4 a side gave 1.31 mV of offset sigma (2 deg more margin), at 4 x 15/4
    0.9 mV; at L 2 its gm/gds was 95 against 190 at L 4. MP at L 1 um had 3.0 uS of gds at sf cold, holding the
    second stage to 33 dB and the loop to 69 dB (loop bench, vcm 1.3); L 1.5 gives 36 and 71.9 dB. MP at W 56 um
    had Vsg 0.70 V at sf cold, W 210 um 0.66 V (blk_vsg). The output stage's current went from 7.5 to 8.4 uA at
    tt to pay the phase that the longer output devices cost.

## The behavioural model (model/driver.va, model/fit.py; row model_agreement)

Each attempt below is the model as fitted by model/fit.py from the block decks at the corner (core extracted),
judged against the transistors' step (model/step_transistors.spice) by the same settling measure as the step bench.
At tt the transistors settle in 0.84 us (rising) and 1.16 us (falling).

26. **Attempt 1: the boost as the DC law behind one first-order lag.** Tail target from the fitted DC law against
    |vd| (dead zone, knee, clamp, the tail node's headroom against the higher gate), followed with time constants
    taken as the areas of the tail's build-up and decay in a differential step of 0.8 V about 0.9 V. At tt: rising
    1.46 us, falling 1.41 us (73%). Two causes, found by printing the model's and the transistors' tail, pg and ng
    through the step: the decay from full overdrive carries a 150 ns delay (the sense node of the side that was off
    must charge again), which a settling loop, whose input passes through balance gradually, never sees; and the
    load mirror's lag turns every change of the tail into a differential current at o1 (about ao1/2 x dIt/dt x
    1/(2 pi fm), near 1 uA for a 2.5 uA fall over 0.1 us), so a slow decay holds the output 15 to 25 mV off for a
    microsecond. The fit step was changed to the driver's own edges (inp stepped with inn held at the old level)
    and a 0.1 V step for the decay: 1.29 and 1.31 us (54%).
27. **Attempt 2: a lagged detector excess with a gate.** The detector's excess past its dead zone, first as
    (|vd| - vdz)/vw and then bounded as the sense units' imbalance is, tanh(|vd|/vsd), behind a lag whose time
    constant is fitted to the tail's course in the block step, with the boost gated on the lagged excess crossing
    zero. The transistors' boost starts after a delay and then snaps to the clamp (about 60 ns on the rising
    edge, where the tail node rides up with inp; 120 ns on the falling; 200 ns for 0.1 V), and a ring of 60 mV that
    lasts 0.15 us after the slew does not boost at all; the lag fires on that ring and the model rings on. At tt:
    1.24 to 1.32 us rising, 1.24 to 1.31 us falling (47 to 58%).
28. **Attempt 3: the rectifier node as an integrator with its diode.** The node charges with the excess, its
    diode D(y) = exp((y - 1)/m) discharges it and sets the boost, the dead-zone sink drains it below zero, and a
    rising higher gate kicks the excess (the tail node's capacitance through the pair). The block step gained a
    boost followed 150 ns later by a 60 mV ring, and the same ring from rest, so that the node's recovery is
    fitted. The tail's course in the block step is followed within 0.38 to 0.75 uA rms over the four corners
    (boost_course_rms_ua). Against the transistors'
    step (signoff sim model at each corner): tt 1.12 / 1.25 us against 0.84 / 1.16 (32.6%), ss_m20C_1v62
    1.50 / 1.54 against 1.11 / 1.50 (35.9%), sf_m20C_1v62 1.12 / 1.20 against 1.08 / 1.10 (9.6%, met),
    ff_85C_1v98 1.03 / 1.19 against 1.03 / 0.96 (23.5%). Where it misses, the model's detector fires again on
    the first ring after the slew, 0.15 us sooner than the transistors' or where they do not fire at all, and the
    settling time to 1 mV is set by that one threshold event: a ring that boosts adds 0.2 to 0.4 us. Not mended:
    the row model_agreement stays open in signoff/pending with these figures.

29. **Attempt 4: the first stage and the output side as separate modules, and the first stage's large-signal
    courses.** Runs with one side on transistors and the other on the model, with the parameters of the same fit
    (hand runs while designing, not CI), showed where the misses come from: the transistors' core with the model's
    output side settles in 0.854 / 1.162 us at tt against 0.842 / 1.158 (1.4% and 0.3%) and 1.069 / 1.457 at ss
    against 1.107 / 1.505 (3.5% and 3.2%); the model's core with the transistors' output side misses as the whole
    model does. The model's core driven by the transistors' own terminal voltages of the step follows their o1
    current within about 0.7 uA, and their tail within 1 uA, but in the loop a small shortfall at the end of the
    slew (the transistors arrive faster, overshoot by 6 mV and the boost stops at once; the model arrives later and
    its boost lingers) changes the course that follows. Added, each fitted from the blocks: the load mirror as its
    diode's EKV law (DC sweep) on its gate line's capacitance (fitted to the o1 current of the block step, since
    the line floats up while a slew shuts I2 off and must be pulled down again); the pair's knee (linear, then one
    side cut off; fitted on the log of the side that shuts off); two rectifiers whose excess scales with the tail
    that flows; the clamp's transient overshoot; the tail node's charge through the higher side (its capacitance
    from the block step's common-mode edge); a block step with the driver's own edges and ramps of inn as a
    slewing loop drives it. signoff sim model at commit 404b2fa: tt 1.230 / 1.358 us against 0.842 / 1.158
    (46.2%), ss_m20C_1v62 1.481 / 1.613 against 1.107 / 1.505 (33.8%), sf_m20C_1v62 1.079 / 1.331 against
    1.075 / 1.098 (21.2%), ff_85C_1v98 0.859 / 1.141 against 1.032 / 0.961 (18.8%). With ng's capacitance then
    taken from its large-signal course (commit 36920cd; CI run of 7ed186f): 46.2%, 34.0%, 17.4% and 20.5%. The block courses are now
    followed more closely (tail within 0.43 to 0.75 uA rms, o1 current within 0.17 to 0.23 uA rms), yet the worst
    corner is worse than attempt 3's; the row stays open. What is left is the first stage's end of slew, a
    threshold event (the detector's collapse on a 6 mV overshoot) that sets the 1 mV settling time by 0.3 to
    0.4 us. On the way, the model's own operating point failed once: at sf_m20C_1v62 ngspice found no DC solution
    with the mirror's gate line written as a node under vdd (a singular matrix at that node; the output sat at
    0.05 V and the bench refused the step). The node now carries the diode's Vsg from vss, with a 1 pS leak, and
    the operating point is found at every corner.

## Crossings of the specification's ranges (doc/crossings.md, core extracted)

30. **The boost bench gave no figure at vcm 0.5 at fs -20 C 1.62 V and at ss -20 C 1.62 V with res and cap low.**
    It forced DC maximum x transient ratio less the driver's rest tail (2.55 and 3.15 uA in all), and the pair
    reached only 2.28 and 2.79 uA, under the bias check's 90 %, with the tail node still 43 mV above vss. Cause:
    the bench, not the circuit: at 0.5 V the tail node sits 40 to 60 mV above vss and the driver's own tail
    mirror is in triode, so it carries less at the forced point than at rest (0.35 and 0.49 uA less), and
    subtracting its rest current left the pair short of its target. Fix (benches/boost.spice): a replica of the
    tail mirror on the copies' nb, its drain set to the driver's tail voltage, reads that shortfall and the forced
    current makes it up (three passes); the detector's own current inside the loop is not made up, so the check
    still catches it. pm_boost at vcm 0.5: 71.96 and 67.3 deg (boost, crossings/driver.toml, fs_m20C_1v62 and
    ss_m20C_1v62_rclow); at vcm 0.9 and 1.3 the shortfall is 0.013 to 0.025 uA and the figures move by under
    0.1 deg.
31. **pm_boost at fs 85 C 1.98 V (mended: fs_85C_1v98 is now a locked corner, items 34 to 39).** At the forced
    tail (16.2 uA, vcm 0.9) o1 sits Vsg(MP) = 0.21 V under vdd, and each load output unit has a Vdsat of 0.17 V
    there (gm/gds 11): the first stage's gain falls, the pair's imbalance crosses the dead zone, rectifier B conducts (xb at 0.46 V)
    and the loop has no margin (-1.9 deg; boost bench, crossings/driver.toml, fs_85C_1v98). An ideal 50 mV source
    between the core's o1 and pg (a probe, not a design) gives 74.7 deg, 100 mV 57.5 deg. Tried, outside the core:
    MP at W/L 70 (105/1.5), 55.0 deg at vcm 0.9 and 47.0 at 1.3 (its current falls with it); the output current
    raised through narrower stack diodes, 32.7 deg at 1.33 times (xd1, xd2 26/1.5) and 72.0 deg only at about 4
    times (15/1.5), far over iq_tt; MP at W/L 70 with xfp at 180/1.5 (current kept), 70.5 and 65.1 deg at fs hot,
    but gain 69.81 dB at sf_m20C_1v62 vcm 1.3 (loop bench) and pm_boost 59.4 deg at tt: Vsg(MP) sets both M1's
    drain headroom at sf cold and the load's Vsd at fs hot. Left for the core: a load with less Vdsat at the
    boosted current, or less boosted current where the P devices are fast and hot.
32. **ng_recover_rise at ff 85 C 1.98 V with res and cap high, and slew_fall_mismatch at fs -20 C 1.62 V and
    there (mended by the new core: item 41).** On the rising edge the boost
    stops within 50 ns with the output 11 mV short (tail 5.9 to 2.1 uA at 0.40 us); o1 rises 33 mV, ng 19 mV, and
    MN pulls the output 80 mV back, which fires the boost again (8.6 uA at 0.85 us): 45 mV of overshoot and a
    second ng excursion of 24 mV near 1.0 us (step bench). Tried, outside the core (step bench at the four locked
    corners, fs_m20C_1v62 and ff_85C_1v98_rchigh): Rz at l = 60 um (28 kOhm) met every step row there, slew_fall
    at least 4.4 V/us, ng_recover at most 0.88 us, slew_fall_mismatch at least 2.37 V/us at both crossings, but
    pm_boost fell to 49.5 deg at tt vcm 0.9 (boost bench); with Cc 42 x 42 um as well, pm_boost 60.3 deg but slew
    rise 1.71 and fall 1.11 V/us at ss; Rz at l = 46, 52, 56, 64 and 70 um each missed one step row at one of the
    six corners (ss slew_fall 1.92, 1.75, 1.57 V/us; ng_recover at ff_85C_1v98_rchigh 1.19 and 1.14 us): the
    figures follow when the boost cuts in and out, not a margin that moves smoothly with Rz. Left for the
    detector: a boost that fades instead of stopping, weighed against pm_boost (items 18 and 24).

## The settling sweep (model/sweep.py)

33. **The sweep's first transistor points read the reference's start-up as settling.** The first version stepped at
    12 us, 2 us after the supply ramp ends, while the reference reaches 95% of its current only at 7.9 to 9.2 us
    and settles for longer: every rising transistor point read 2.6 us at tt and 4.7 us at ss, whatever the step.
    Fix: the steps come at 20 us and 26 us, as in the step bench, for the model too; the full step then reads
    0.84 / 1.16 us at tt, as the step bench does.

## The boost's end (review of the drawn core, R4-1 to R4-11)

Figures in this section are from the step, loop and boost benches with the core extracted (`signoff sim
signoff/driver.toml ... --out build/signoff/ext2`, commit eb7eb1c, the five locked corners and ten mismatch samples
at tt) unless an item names a schematic trial; schematic trials ran on a scratch copy of the cells, and where their
figures were not kept the item says so.

34. **The boost ended after the pair had balanced (R4-1).** The first drawn core's detector (each side's sense
    excess past a dead zone) let go only as the pair rebalanced; the tail then fell from about 11 to 2 uA in 50 ns
    while the load mirror's diode still held the boosted current, o1 rose about 32 mV and the output undershot
    61-76 mV, and on its recovery rectifier A fired again or not as mismatch decided (re-fire 0.02 to 10.8 uA over
    ten samples; the review's runs). A wider dead zone and a held gate with a slow release, tried in the review,
    did not serve. Fix (cells/det.spice): a ratio test. Each side's sense current reaches two small diodes
    (pfet_01v8_lvt 3/1) and is copied twice into its rectifier and once into an N diode; rectifier A takes 2 I1s
    and sinks 16 I2s through eight nfet_01v8 1/0.5 units gated by side 2's N diode, so it fires only while I1s
    exceeds 8 I2s, and lets go while side 2 still carries a ninth of the tail: the boost fades before the pair
    balances, the load's diode side never carries the boosted current, and firing again needs a real overdrive.
    Rectifier B does the same at a ratio of 3 (item 37). Result: undershoot_rise_mv at most 1.9 at the five
    corners and 3.4 over the samples, refire_ua at most 0.028 and 0.036, lobes 0 at the corners and at most 1 over
    the samples.
35. **Ratio-detector trials that did not serve** (schematic core, step bench at the five corners; their figures
    were not kept). Ratio 10 with copies as large as the pair's sense units: the off side's node held the copies
    on, and the boost held. Copies at W/L 1.5/0.4: their drain-induced barrier lowering at fs moved the ratio. A
    ratio of 3 on both sides: rectifier A latched and fired again on the rising edge. A faster N copy (m = 8 with
    a smaller diode): no change to the end of the boost that mattered.
36. **The falling edge rebounded 190-220 mV (R4-2).** The boosted tail's current through Rz kicks pg up by
    I Rz as the boost starts on the falling edge; the floating pair passes it to ng, MN dives the output, and Cc
    pulls pg back, so the output rebounds before slewing down again. Fix (cells/outstage.spice): Cn, a
    cap_mim_m3_1 10 x 10 um (0.2 pF) from ng to out, so the output's fall pulls ng down as it happens. Result:
    rebound_fall_mv 5.3 at tt, 4.3 at ss, 3.7 at sf, 17.5 at fs and 48.7 at ff (the fast hot corner keeps a dive
    that lands near 0.5 V); over the samples 2.0 to 9.0.
37. **Without the dive the falling slew at ss sat near 1.8 V/us (R4-7, as the review estimated).** Tried on the
    schematic core at ss_m20C_1v62 (figures not kept): Rs, the clamp's unit count, the pair's W/L and rectifier B's
    ratio at 16 and 24 each left it under 2 V/us. What served is a trade of three: rectifier B at a ratio of 3
    (it lets go later, so the boost carries the edge further toward 0.5 V), Cc at 34 x 33 um (2.25 pF) and Rs at
    14 kOhm (l = 42). Result: slew_fall 2.07 V/us at ss and at least 3.25 V/us over the samples at tt; the margin
    at ss is thin.
38. **pm_boost at ff and the loop's ringing.** With the ratio detector the boosted tail reaches the clamp at ff,
    and the output pole there left pm_boost short. Fix (cells/abbias.spice): the floating pair and its ng sink as
    four parallel units each, 0.8 uA in all (0.2 uA before), which moves the output pole up. Two other ways were
    reverted: pg's source mirrored 1:4 from a smaller diode oscillated; the stack diodes at 28/5.6 raised the
    quiescent current (schematic trials, figures not kept). iq_tt is 16.2 uA and iq_mismatch at most 19.3 uA.
39. **pm_boost at sf vcm 1.3 was 54.9 deg with Rz at 19 kOhm** (boost bench, `--out build/signoff/ext1`, core
    extracted). Fix: Rz at l = 44 um (21 kOhm): 56.2 deg there (ext2), with slew_fall at ss 2.07 V/us (2.14 with
    19 kOhm). Both margins are thin.
40. **The boost bench hung at some corners.** It unpowered the measured driver for its transient, and with its
    supply gone the operating point of the follower wandered. Fix (benches/boost.spice): the transient alters the
    loop's break (lbrk = 1 nH, cbrk = 1 fF) so that the measured driver stays a follower.
41. **Crossings on the new core** (`make crossings`, doc/crossings.md, run on eb7eb1c with the core extracted). The
    old findings are mended there: ng_recover_rise 0.447 us at ff 85 C 1.98 V with res and cap high (limit 1),
    slew_fall_mismatch at least 2.92 V/us at fs -20 C 1.62 V and 2.38 V/us at ff 85 C 1.98 V high, and the fs
    85 C 1.98 V corner is locked (item 31). New, and open (pending crossings_slew_rise_rchigh): at ff 85 C 1.98 V
    with res and cap high the rising slew reads 1.89 V/us (limit 2), 1.64 to 2.17 V/us over the ten samples, and
    one sample's re-fire is 0.40 uA (limit 0.2). There the reference's resistor is high, so IU and the clamp are
    low (peak tail 14.0 uA against 19.9 at ff_85C_1v98), Cc is high, and Rs is high, which widens the pair's
    linear range: the ratio test lets go with the output some 100 mV short of 1.3 V, and the 90% level (1.22 V)
    falls in the slow approach after it. Three trials on the schematic core at that crossing (step bench; 1.99
    V/us there with the cells as they are): rectifier A at a ratio of 6 (six sinks), 2.00 V/us but re-fire
    0.28 uA there and settle_rise 0.91 us at tt against 0.94; 52 clamp units, 1.82 V/us and a re-fire of 3.1 uA;
    the dead zone halved (XNza at l = 8), 2.00 V/us. None mends it without costing a locked row's margin; it stays
    listed. Also found: the block benches core_ac, core_boost_law and core_boost_step still held a 12 kOhm Rs
    replica (l = 36) for their reference stand-in, so blk_core_ac's forced tail missed its window at every
    crossing; the replicas are now l = 42 (14.0 kOhm).

42. **The model, attempt 5: on the ratio-detector core (R4-4, R4-10, R4-11; after items 26 to 29).** The first
    stage's model now follows the core's structure: each side's sense diode on its node (the gates' charge small
    below threshold, large above), its N copy's node, the rectifier nodes with their ratio sinks and dead zones, the
    boost through the clamp and the tail node's headroom, the tail node's charge (ct as the higher gate moves, ctl
    kt as the tail collapses), the load mirror on its gate line with its loss of Vsd fitted at rest and boosted; the
    fit decks hold o1 at the corner's pg_q. The output side holds the floating pair's gate lines vbp and vbn as
    nodes, each capacitance read with the other nodes held, and MP's and MN's drain-voltage gain. Figures of the
    model bench (`signoff sim signoff/driver.toml model --corner C`, core extracted), settle_err_pct at tt / ss / sf
    / ff / fs: the first cut on this core, 35.8 at tt (rise 1.03 us against 0.76: the pair's knee fitted on the log
    of the off side came out as sharp as the search allowed, pp = 16); the knee fitted on the imbalance itself (pp
    5), 40 at tt, the boost's end 10 to 15 ns early on core_step's ramps whatever the detector's node capacitances;
    the tail node's collapse charge added (ctl from core_ac, kt from core_dc), ng's capacitance read at 5 MHz (its
    large-signal course from a pg step had railed ng), the ratio tests read on the sense diodes' own currents, MP's
    drain-voltage gain: 8.2 / 5.0 / 51 / 74 / 16.5 (commit d907267). Hybrid runs (the model's first stage with the
    transistors' output side, and the reverse; scratch decks, not CI) then showed the output side as the larger miss
    at sf and ff: its out capacitance, read at 100 kHz with ng free, was 3.2 pF of ng's answer through the floating
    pair and MN, counted a second time beside the model's own ng; with 0.1 to 0.6 pF the model loop rang at 2.4 MHz,
    since the floating pair's gates, high-impedance bias lines coupled to pg and ng by large gates, were fixed in
    the model. Modelled as nodes with their stacks, the pair's gate charges and the one-way gate-drain charges of MP
    and MN; the trapezoidal rule then rang on the tail node's kick (settle_err 154 at tt, 644 at ff), which a 1 ns
    lag on it ended; MP's and MN's laws fitted over 0.3 to 100 uA; the detector's node capacitances by a simplex
    search (at most 40 first-stage runs) in place of a Gauss-Newton walk whose steps had stayed on the bounds: 9.7 /
    5.2 / 35.6 / 22.3 / 3.1 (commit of this item, model bench at each corner). At sf the model's rising edge holds
    1.6 mV short from 0.65 to 0.7 us where the transistors are within 0.3 mV; at ff the transistors keep a slow 2 to
    4 mV tail on the rising edge (their tail current stays 10 to 20 nA over rest for a microsecond after the boost)
    and come back 1.7 mV over final on the falling edge, which the model does not: features of a millivolt about the
    1 mV band set 20 to 35 % of the settling time there. Also tried on this model and dropped (model bench, tt / sf
    / ff): the load mirror's gate charge growing through threshold, fitted from its rest and forced poles, 10.3 /
    37.2 / 27.0; the tail node's kick only as the boost collapses, which made the loop oscillate (114 at tt with the
    sense units sharing it, no figure without); the tail behind a lag of the tail node's RC (ctl kt, 13 to 16 ns) in
    place of the kick, sf rising 0.92 us against 0.80; kt at 0.5, 0.75 and 1.25 times its fit, which moved the
    rising edge at sf and ff by 0.2 to 0.3 us either way (scratch runs of the model's step). Not mended: the row
    model_agreement stays open in signoff/pending with these figures; the planted fault miller_cap_oversized still
    fails model_settle_rise (4.36 us at tt).

## The slow corner over mismatch (review of the ratio-detector core, R5-11 to R5-15)

Figures in this section come from the step bench with the core extracted (`signoff sim signoff/driver.toml step`)
unless an item says schematic. Mismatch samples are fixed-seed draws in instance order, so a sample number names a
different draw once devices are added to the core: compare the sets of ten, not a sample with its namesake.

43. **The lever table (R5-11), before any cell change.** Each lever was run alone on the circuit of df166c3 with the
    core as its schematic (step, loop and boost benches at ss_m20C_1v62, sf_m20C_1v62 and ff_85C_1v98, vcm 0.5, 0.9
    and 1.3 V; scratch copies of the cells). Slews in V/us, settling in us, overshoot in mV (the return equals the
    overshoot on all these edges: the largest excursion after the output first reaches its final value is the
    overshoot itself), gain at vcm 1.3 V in dB, pm_boost at vcm 0.5 / 0.9 / 1.3 V in degrees:

    | lever | corner | slew rise / fall | settle rise / fall | overshoot rise / fall | refire (uA) | gain | pm_boost |
    |---|---|---|---|---|---|---|---|
    | none | ss | 2.54 / 2.00 | 0.97 / 1.14 | 0.76 / 2.0 | 0.045 | 73.0 | 70.5 / 69.7 / 67.1 |
    | none | sf | 3.09 / 3.43 | 0.63 / 0.99 | 0.96 / 2.4 | 0.036 | 70.7 | 64.5 / 62.0 / 57.3 |
    | none | ff | 4.54 / 3.58 | 0.73 / 0.98 | 1.4 / 43.7 | 0.028 | 74.0 | 61.9 / 59.5 / 58.8 |
    | Rz 19 kOhm | ss | 2.51 / 2.08 | 0.94 / 1.18 | 0.71 / 3.1 | 0.036 | 73.0 | 69.3 / 68.4 / 65.7 |
    | Rz 19 kOhm | sf | 3.06 / 3.42 | 0.85 / 0.99 | 3.8 / 3.4 | 0.039 | 70.7 | 63.1 / 60.6 / 56.0 |
    | Rz 19 kOhm | ff | 4.59 / 3.82 | 0.65 / 1.00 | 4.5 / 43.2 | 0.021 | 74.0 | 60.6 / 58.8 / 58.0 |
    | Rz 23 kOhm | ss | 2.56 / 1.93 | 0.99 / 1.05 | 0.72 / 1.1 | 0.024 | 73.0 | 71.7 / 70.7 / 68.2 |
    | Rz 23 kOhm | sf | 3.11 / 3.43 | 0.95 / 0.98 | 1.0 / 1.7 | 0.272 | 70.7 | 65.7 / 63.1 / 58.5 |
    | Rz 23 kOhm | ff | 4.49 / 3.37 | 0.80 / 0.76 | 1.8 / 45.4 | 0.053 | 74.0 | 63.0 / 59.8 / 59.4 |
    | rectifier B at 4 | ss | 2.51 / 2.09 | 0.90 / 0.89 | 0.96 / 0.35 | 0.028 | 73.1 | 69.6 / 69.6 / 67.0 |
    | rectifier B at 4 | sf | 3.10 / 3.35 | 0.85 / 0.98 | 1.1 / 1.7 | 0.029 | 70.7 | 63.3 / 61.9 / 57.2 |
    | rectifier B at 4 | ff | 5.00 / 3.46 | 0.69 / 0.78 | 1.9 / 21.0 | 0.022 | 73.9 | 60.0 / 59.4 / 58.8 |

    Rz moves pm_boost at sf against the slew at ss, as the review found, and 23 kOhm also re-fires at sf (0.27 uA,
    row limit 0.2): neither way stands. Rectifier B at a ratio of 4 (it lets go earlier) gained slew_fall at ss
    and halved the fast corner's jump past final at no cost to pm_boost or gain, contrary to the review's estimate
    for an earlier release (R5-11), because at a ratio of 3 the boost held on into the headroom-starved end of the
    edge; it was taken (item 46). Rectifier B at 2 and Rs at 10 kOhm were not run. The tail's local line (item 44)
    and the clamp's matching (item 45) were judged by tables of their own before they were taken.
44. **The rest tail sagged at 0.5 V input, and the step kicked nb (R5-15, R5-12).** At 0.5 V input the tail node
    sits some 60 mV over vss at ss cold, so the eight tail units (nfet_01v8 1/4 on nb) ran in triode: rest tail at
    0.5 V over its value at 1.3 V 0.81 at ss, 0.89 to 0.93 elsewhere (df166c3, extracted). Their gates on nb also
    carried the tail node's 0.8 V swing into the shared line (nb_kick_rise_mv 2.2 to 2.9 mV at the five corners),
    which the ng sink and the P stack's sink passed to the output. A device bench showed that no tail geometry
    carries within 10% of its current at 68 mV at ss (w4 l8 and w8 l16 reach 0.86 to 0.87 of it, w1 l4 0.78).
    Fix (cells/pair.spice): the tail takes its gate from a local line nt, mirrored from a local diode XMtd (a tail
    unit) fed IU through a P mirror from one nb unit, whose drain a follower on inp (XMtr, nfet_01v8_lvt 9/1) holds
    within a few mV of the tail node, so the diode sees the tail's own Vds and the tail keeps its current in triode.
    Tried first (schematic, step bench at five corners): the follower on inn, as a 2/0.5 device (its threshold sat
    50 mV over M1's; at ss the line ran away to a 4.3 uA tail), as an exact M1 unit (in triode above 1 V it dumped
    charge into nt: refire 0.27 uA and tail_peak_ratio 1.29 at ff) and as 9/1 (slew_fall at ss 1.93, its 90%
    crossing 12 ns later in the edge's last stall); on inp as 9/1 it gives 2.04 there and is the one kept. The
    drawn core adds the four devices right of Rs inside the pair's ring and XMtd at the centre of the tail row.
    Result (commit 9981930, extracted): tail_rest_ratio 0.98 to 1.03 at the five corners; nb_kick_rise_mv 1.35 to
    1.38; slew_fall at ss 2.07 to 2.24 V/us and the rising onset at ss 119 to 48 ns (the rest tail at 0.5 V no
    longer starts the rising edge short; onsets here as measure/step.py now takes them, item 50); iq_tt 16.9 uA and iq_mismatch at most 19.1 uA (schematic, ten samples),
    startup and pm_boost within 0.1 us and 0.1 deg of before (schematic, five corners).
45. **The rest of nb's kick came through the drawn core's wiring (R5-12).** With the tail off nb, the extracted core
    still coupled 5.7 fF from tail and 7.3 fF from y into nb, whose met3 spine line ran between theirs. nb's line
    now stands between ncl's and pcl's, both held still, and the clamp rows keep vss between y and ncl: nb to tail
    0.33 fF, nb to y 2.3 fF. nb_kick_rise_mv fell to 0.50 to 0.54 mV (commit b7b3727). Scratch runs at
    ff_85C_1v98 on commit 9981930, each holding one block's nb at its rest value: with the core's nb held, the kick
    on nb fell to 0.06 mV, so what is left enters in the core; with abbias's nb held, settle_rise went from 0.418 to
    0.397 us (the core's held, 0.394), so the ng sink and the P stack's sink still carry about 20 ns of it. No row
    bounds it; the datasheet prints the kick.
46. **The slew at ss cold over mismatch followed the clamp (R5-14).** The review inferred that the ratio tests'
    small devices set the boost's onset and release. A sensitivity run (schematic, ss_m20C_1v62, each device
    group's threshold moved 5 mV through a source in its gate, 23 groups) found otherwise: the sense diodes, their
    copies and the N diodes move the rising onset by 2 to 4 ns a mV (sigma of the onset over samples about 33 ns)
    and the release by up to 1 mV a mV, but neither slew by more than 0.01 V/us; the slews follow the clamp alone,
    about 0.19 V/us a uA of peak tail, and the clamp's two-unit diode (5.1 mV sigma) set 0.26 and 0.22 V/us of
    sigma on the rising and falling slews, and 12 mV of the rising release. At ss the falling edge needs a high
    clamp (its last part slews on what headroom the tail node has, some 45 mV), and the rising edge a clamp not too
    high (a large boost lets go over 80 mV short and re-fires). Fix (cells/det.spice): the clamp's diode as six
    strings of three clamp units (the W/L of two, 9 um2), its feed from nb as two strings of two N units, its P
    mirror at 4/8; 46 clamp units, since the strings read some 5% low; rectifier B at a ratio of 4 (item 43). The
    drawn core spreads the diode's strings along the clamp rows, in mirrored order in the second row. Tried and
    dropped (schematic, ss nominal or ten samples): clamp units and diode at 2/1 (y's rise kicked ncl through the
    larger gates, tail_peak_ratio 1.37); the N diodes at 2/2 (the ratio moved with the diode's length: the falling
    release at 2 to 3 mV, no slew gained); boost outputs at 6/0.5 over 1/2 diodes for headroom (the clamp fell to
    9.0 uA and the slews with it); the feed as two 2/4 units in series (13% high: three ss samples under 2 V/us on
    the rising edge); the strings with 44 units (ss slew_fall 1.96 nominal); 52 units (one ss sample's rising slew
    1.96 V/us and re-fires of 1.7 to 9.3 uA as the boost let go 90 to 106 mV short).
47. **Result on the drawn core (R5-14, R5-15).** `signoff run signoff/driver.toml` on commit b7b3727, core extracted
    (before: df166c3, the step bench on ten fixed-seed samples of that netlist, `--out build/base`). Ten samples at ss_m20C_1v62: rising
    slew 2.12 to 3.08 V/us (before 1.85 to 3.20, one sample under 2), falling 2.07 to 2.93 (before 1.91 to 2.84,
    three under 2); at sf_m20C_1v62 at least 2.48 and 2.99. Nominal at ss: slew_fall 2.29 V/us (2.07 before),
    settle_fall 0.85 us (1.23). Every locked row keeps its margin: gain at sf vcm 1.3 V 70.75 dB (70.7), pm_boost
    there 56.2 deg (56.2), startup 8.4 to 10.6 us (8.4 to 10.6). iq_tt rises to 16.9 uA (16.2) with the tail's
    local line, and iq_mismatch's worst sample to 19.7 uA (19.3): its margin is thinner. The new rows
    slew_rise_mismatch_slow, slew_fall_mismatch_slow and the settling rows on the same samples are met, the least
    margin 0.07 V/us on one ss sample's falling edge.
48. **The model's fit failed on the new core.** Its core_dc deck reads the largest tail against the higher gate from
    two overdriven copies, one each way. With inp the lower gate and under the input range (vh under 1.0 V there),
    the tail's follower on inp leaves the local diode without Vds, so nt rises and the tail passes the clamp (21 uA
    at tt against a 12 uA clamp); averaging the two copies gave the model a law that its first-stage run could not
    solve. The step stays inside the range and its falling peak is no larger than its rising one (tail_peak_ratio
    1.16 to 1.24). Fix (model/fit.py): the clamp's law from the inp-high copy alone. At ss cold the fit then drew
    the tail's headroom knee so sharp (ph 45 to 95) that the model's smooth minimum overflowed to a tail of NaN
    at its operating point; the minimum is now taken on currents scaled to the rest tail (model/driver.va) and to
    the larger current (the fit), and the fit keeps ph at 20 or under. model_agreement stays open for the model's
    next fit (see the datasheet's model section for its figures on this core).
49. **The crossing at ff 85 C 1.98 V with res and cap high, on the new circuit (item 41).** The step bench at the
    seven crossings (`signoff sim crossings/driver.toml step`, commit b87ba8f, the circuit of b7b3727, core
    extracted): every row met at every crossing, the rising slew there 2.15 V/us (1.89 before). On ten samples there:
    rising slew 1.95 to 2.60 V/us (1.64 to 2.17 before), falling 2.21 to 2.34, re-fire at most 0.048 uA (0.40
    before). One sample still rises under 2 V/us; no fourth attempt was made on it, and it stays listed.
50. **The onset figure read the input edge's kick.** With the tail on its local line, the rising input edge's
    charge on the tail node (through Rs, and onto nt) lifts the measured tail past half the clamp within 20 ns at
    ss and sf, before any boost, so measure/step.py's first crossing gave 5 to 20 ns where the boost crosses at 30
    to 70 ns. Fix: the onset is the tail's last rise through half the clamp before its peak, the first 30 ns left
    out as the re-fire figure leaves them; where the kick runs into the boost over half the clamp the onset is
    withheld (one ss sample). The figures in this note and the datasheet were taken again with it from the saved
    waveforms of the same runs; no row uses the onset.


## Phase margin with inn's gate on out (pm_boost, signoff/ranges.toml)

Figures in this section come from scratch copies of the cells on the circuit of commit 4f10444, with the core
extracted and the rest schematic. The phase margins of items 52 to 57 come from one AC deck per case, cut from the
boost bench's own netlist at that corner and vcm with its forced tail (the bench's figure, held fixed), switch
closed: sf_m20C_1v62 at vcm 1.3 V, ff_m20C_1v62_rclow at 1.3 and 0.9 V, ff_85C_1v62_rclow at 1.3 and 0.5 V, and
ff_85C_1v98 at 1.3 V. The same deck gives the rest margin, the gain at rest at sf and fs (vcm 1.3 V) and the supply
current at tt. The step figures come from `signoff sim signoff/driver.toml step --corner ss_m20C_1v62 --samples 10`
on each copy. None of these trials was kept in the cells.

51. **The loop benches left inn's gate off out.** They broke the loop at inn with 1 MH and drove inn through 1 F
    from an ideal source, so out never carried the pair's gate, which adds about an eighth to the 5 pF load at the
    boosted crossover. Fix (benches/loop.spice, benches/boost.spice, measure/ac.py): the loop stays closed and is
    measured by double injection at the out-to-inn wire. pm_boost at sf_m20C_1v62, vcm 1.3 V, reads 54.48 deg (56.23
    with the old break), and the rest margins read about 1 deg lower. The crossings ff_m20C_1v62_rclow and
    ff_85C_1v62_rclow, never run with the loop benches, read 53.62 and 54.33 deg; they stay in signoff/ranges.toml
    with the rows pm and pm_boost.
52. **Levers on the boosted margin** (least of the six cases, deg; gain at rest at sf and fs, dB; supply current at
    tt, uA):

    | lever | least boosted margin | gain sf / fs | current at tt |
    |---|---|---|---|
    | none | 53.62 | 70.74 / 70.81 | 16.86 |
    | Rz 22.6 / 24.5 / 26.3 / 28.2 kOhm (l = 48, 52, 56, 60) | 54.40 / 54.94 / 55.19 / 54.92 | as none | as none |
    | Rz 22.6 kOhm, Cn 0.145 / 0.1 pF | 54.60 / 54.68 | as none | as none |
    | floating PMOS 40/1.0 (same current) | 54.70 | 70.44 / 70.38 | 16.89 |
    | floating PMOS 45/1.0 | 55.50 | 70.77 / 71.24 | 17.22 |
    | MP 210/1.2 | 59.16 | 70.87 / 70.95 | 18.57 |
    | MP 160/1.5 with xd1 22.9/1.5 (same loop ratio) | 54.60 | 70.43 / 72.14 | 16.67 |
    | Rs 16 kOhm (l = 48) | 56.55 | 70.55 / 70.47 | 16.86 |
    | Cc 34 x 34 um, Rz 26.3 kOhm | 56.64 | as none | as none |
    | 50 clamp units, Cc 35 x 34.8 um (tail forced 50/46 higher) | 57.26 | as none | as none |

    Rz alone tops out near 55.2 deg, since the pole that Rz makes with pg's capacitance comes down with the zero.
    Raising the output stage's current gains most, but iq_mismatch's worst tt sample has 0.28 uA of margin. Five
    candidates that reach 55.5 deg or more at equal current were taken to the step bench (items 53 to 57).
53. **Attempt 1: Rz at 24.5 kOhm with the floating PMOS at 40/1.0** (least boosted margin 56.45 deg). The nominal
    falling slew at ss_m20C_1v62 fell to 1.98 V/us (2.29 before); the floating PMOS alone gives 2.08.
54. **Attempt 2: Cc 34 x 34 um with Rz at 26.3 kOhm** (56.64 deg). Nominal at ss 2.38 / 2.34 V/us, but on the ten
    samples the rising slew fell to 1.59 V/us and the falling to 1.75 (2.12 and 2.07 before), and sample 1 re-fired
    9.5 uA (0.027 before). Rz at 24.5 kOhm alone re-fires the same sample (3.4 uA, rising slew 1.77); Rz at 22.6
    kOhm keeps the samples at 2.05 / 2.02 V/us and a re-fire of 0.097 uA, but reaches only 54.40 deg.
55. **Attempt 3: the clamp and Cc raised together** (50 clamp units in layout/core.py and det.spice, drawn and
    matched by LVS; Cc 35 x 34.8 um), so that the slew's current over Cc holds while the degenerated gm1, near 1/Rs
    at the clamp, grows less than Cc (57.26 deg). The nominal falling slew at ss fell to 1.89 V/us.
56. **Attempt 4: MP at 160/1.5 with xd1 at 22.9/1.5 and Rz at 24.5 kOhm** (55.97 deg, 0.19 uA less at tt). Nominal
    falling slew at ss 1.998 V/us, under the limit; on the samples 1.78 rising and 1.89 falling, and sample 1
    re-fired 3.7 uA.
57. **Attempt 5: Rs at 16 kOhm** (l = 48 in layout/core.py and cells/pair.spice, drawn and matched by LVS; 56.55
    deg). The ratio tests let go earlier on the degenerated pair: on the ss samples the rising slew fell to 1.92
    V/us and the falling to 1.90.

    Cause common to the five: at ss cold the falling edge meets its 90% level (0.58 V) where the boosted tail runs
    out of headroom near 0.6 V input and the output pauses on a shelf; any change to the loop's damping moves that
    shelf across the level, and more Rz or Cc slows the loop's recovery enough for one sample's detector to fire
    again. pm_boost stays listed in signoff/pending, unmet, at its best figure, the circuit as it is (54.48 deg at
    sf_m20C_1v62, 53.62 and 54.33 deg at the two crossings). A mend needs the falling edge's end at ss made robust
    first, in the first stage.


## The rising release at ss hot with high passives (slew_rise, signoff/ranges.toml)

Figures in items 58 and 59 come from the step deck of the signoff runs on commit b4f7c53 (core extracted, the rest
schematic), rerun with the extracted core's netlist edited in place: a sink left out by shorting its gate and
drain to vss, so that every device keeps its place and each sample its mismatch draws; the dead zone widened in
its w. Nominal runs at the five locked corners, ss_85C_1v98_rchigh and the crossing ff_85C_1v98_rchigh; ten
samples each at tt_27C_1v80, ss_m20C_1v62, sf_m20C_1v62, ff_85C_1v98 and the two rc-high corners.

58. **The rising slew at ss, 1.98 V, 85 C with res and cap high read 1.959 V/us.** The ratio test let go with the
    tail still at 12 uA and the output at 1.197 V: Rs carries most of the pair's differential voltage at the
    boosted tail, so the test's ratio is reached far from final. The boost current's step in Rz then lifted pg,
    the output stalled at 1.209 V for some 60 ns and crept on at the rest tail, and the 90% level (1.220 V) fell in
    the creep. With typical res and cap at the same supply and temperature the release falls past the level.
59. **Trials** (V/us at ss_85C_1v98_rchigh; the worst re-fire, uA, over the ff_85C_1v98_rchigh samples; the least
    rising slew over the ss_m20C_1v62 samples; tail_peak_ratio at ff_85C_1v98):

    | rectifier A | ss hot rc high | re-fire, ff rc high samples | ss cold samples | tail_peak_ratio ff |
    |---|---|---|---|---|
    | ratio 8, dead zone 1 IU (before) | 1.959 | 0.048 | 2.117 | 1.235 |
    | dead zone 0.5 IU | 1.974 | not run | not run | 1.236 |
    | ratio 7 | 2.027 | 0.619 | 2.173 | 1.260 |
    | ratio 7, dead zone 1.5 / 2 IU | 1.997 / 1.945 | 0.051 / 0.034 | 2.141 / 1.695 | 1.244 / 1.229 |
    | ratio 6 | 2.093 | 3.807 (three samples run) | 2.175 (two samples run) | 1.286 |
    | ratio 6, dead zone 1.5 IU | 2.067 | 0.523 (three) | 2.168 (two) | 1.273 |
    | ratio 6, dead zone 2 IU | 2.037 | 0.048 | 2.152 | 1.260 |
    | ratio 6, dead zone 2.5 IU | 1.996 | 0.036 (three) | 1.650 (two) | 1.242 |
    | ratio 5, dead zone 3 IU | 2.052 | 0.034 (three) | 2.114 (two) | 1.260 |

    A lower ratio lets go later, but after the release the tail is back at rest, where the same input voltage
    gives a larger ratio, and the off side's sense diode, cut off during the boost, still holds its copies low, so
    the test fired again on the loop's recovery. The dead zone sets that threshold at the rest tail and barely
    moves the release at the boosted tail; too wide, it holds off the onset at ss cold, and ratio 7 with 2 IU,
    ratio 6 with 2.5 IU and ratio 5 with 3 IU moved settle_rise at ff_85C_1v98 from 0.38 to 0.48-0.52 us. Fix (cells/det.spice,
    layout/core.py): rectifier A at a ratio of 6 (its two outer sink slots shorted dummies) over a dead zone of
    2 IU (XNza two units wide); rectifier B as it was. Over all the runs above every rising slew rose or moved by
    0.01 V/us or less, no falling slew moved by more than 0.03 V/us, the crossing's ten samples rose to 2.004 V/us
    and over (1.947 before) and the two worst samples at ss hot with rc high stopped firing again (6.7 and 3.0 uA to
    0.029 and 0.128).
60. **Result on the drawn core.** `signoff run signoff/driver.toml` on commit 94c382e and `signoff run
    signoff/ranges.toml` on 583e77c (core extracted): slew_rise at ss_85C_1v98_rchigh 2.036 V/us (1.959 before);
    at the locked corners the rising slew is 3.49 / 2.46 / 3.02 / 5.00 / 3.92 V/us at tt / ss / sf / ff / fs
    (3.36 / 2.44 / 2.96 / 4.58 / 3.71) and the falling slew, settling, re-fire, lobes and rest tail within 0.01
    of before or better; tail_peak_ratio up to 1.26 at ff (1.24), which the boost bench's forced tail follows:
    pm_boost 54.40 deg at sf_m20C_1v62, vcm 1.3 V (54.48), and 53.58 and 54.34 deg at the two ff crossings with low
    passives (53.62, 54.33). The redrawn core's devices take new mismatch draws, so its samples are other samples:
    every held mismatch row is met (the least rising and falling slews over the ss and sf samples 2.28 and 2.32
    V/us; the worst idle sample 19.43 uA), the rising settling's spread reads 14.5 % (10.3 % before; on the draws of
    item 59, 10.27 to 10.41 %) and the offset's sigma over 40 samples 0.925 mV (1.083). The model bench (commit
    583e77c) refits the model to the circuit: settle_err_pct 42.2 / 39.4 / 99.4 / 117.4 / 5.7 % (40.9 / 35.7 /
    97.3 / 111.3 / 9.0). nb's kick on the rising edge doubled to about 1 mV at every corner; no row bounds it.
61. **The crossing at ff 85 C 1.98 V with res and cap high (items 41 and 49), on this circuit.** `signoff sim
    crossings/driver.toml step --corner ff_85C_1v98_rchigh --samples 10` on commit dd7215b (core extracted, new
    draws as item 60 says): rising slew 2.23 V/us nominal and 2.04 to 2.65 V/us over the ten samples, falling 2.15
    to 2.39, re-fire at most 0.034 uA. Every sample now rises at 2 V/us or more, with 0.04 V/us to spare, and the
    finding leaves the pending list.
    `make crossings` on commit 583e77c (the step bench on ten samples at each crossing, doc/crossings.md) met every
    row at every crossing but one: at ss_85C_1v62 sample 1 the falling edge rings three lobes over 1 mV
    (lobes_mismatch, limit 1). The step deck of that sample rerun with rectifier A as before (two dummy slots wired
    back as sinks and XNza one unit wide in the extracted netlist) rings the same three lobes, so this circuit's
    change is not their cause; no mend was tried, and the finding stays listed.
