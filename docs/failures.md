# Design failures

Each failure met while designing sessile-driver: what failed, its cause, and the fix. Figures name the run that
showed them; all are from the schematic (no block is drawn yet).

## Reference (cells/ref.spice)

1. **Start-up injector from pb into nb.** It tied pb to nb and so held the P and N diodes in series, which needs
   1.84 V at ss cold; the reference crept up only after the start-up let go (15 us, benches/blocks/ref_startup.spice
   at ss_m20C_1v62). Fix: the injector pulls pb to vss and puts nothing into nb.
2. **A one-unit nb diode charged the consumers' gates too slowly** (about 1.3 pF of unit gates in the start-up
   bench). Fix: the nb line is four diode units fed by four P units (4 IU), a quarter of the impedance.
3. **A four-device pull-up in the start-up starved during the ramp**: nb leaks up to 0.2-0.3 V before the start-up
   fires, and the chain fired 2 us late at ss cold. Fix: three devices in series.
4. **The trapezoidal rule left a phantom current** of 35 nA in the start-up at ss after it fired, a ringing that
   the operating point does not have. Fix: the reference's block benches use Gear integration.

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
   by 42 mV, driving the tail to 18.8 uA at ss (twice the clamp) for about 1 us and disturbing every block on nb.
   Fix: the clamp's gates on their own line, fed from nb through res_high_po and held by a MIM capacitor.
9. **Tail headroom at 0.5 V input at ss**: 63 mV with 10 um pair units, and the rest tail lost 20%. Fix (in part):
   20 um units, 78 mV.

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

14. **First cut: gain, falling slew and offset short.** The first whole-driver run gave gain 62.4 dB at sf vcm
    1.3 (headroom of M1 under pg), 66-71 dB elsewhere; slew_fall 1.40 V/us at ss (the boost starts 0.3 us after the
    falling edge, and near 0.5 V the tail node reaches 0.04 V, so Id Rs at the boosted current cuts the boost);
    offset sigma 1.74 mV (12 samples at tt; the load's share, since the kit's coefficient applies per device).
