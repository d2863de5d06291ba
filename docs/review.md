# Review table

The project's record of the findings of the design review of the plan ("sessile-driver: design review of the
plan", DR-1 to DR-13), of the cases of the second review of the plan (R2-1, R2-2) and of the review of the first
circuit (R3-1 to R3-9), each with the row, bench or planted fault that covers it here, or "not yet" and why. Rows
named are those of signoff/driver.limits.toml and signoff/driver.toml; benches are in benches/ and benches/blocks/;
faults in tests/faults/. Figures of DR-1 to R2-2 are from the schematic of the first circuit (before the core was
drawn); those of R3-1 to R3-9 from the core extracted from layout/core.py inside the schematic driver.

| # | finding | fix in the circuit | covered by |
|---|---|---|---|
| DR-1 | pm_boost unreachable: a weak-inversion gm1 grows with the tail | Rs 12 kOhm (res_high_po, gm Rs 0.31): gm1 grows 2.4x while the tail grows 5.9x; clamp at 40 units; output stage 8.4 uA at tt (gm_out 333 uS); Rz 19 kOhm | row pm_boost at 4 corners x 3 vcm x switch closed and open: worst 59.6 deg (sf, vcm 1.3); blk_core_ac: gm1 15.1 / 36.3 uS at tt |
| DR-2 | slew budget at ss; k window impossible | the clamp (40 nb units) bounds the boosted tail; detector loop gain about 24 at full overdrive, so every corner reaches it | rows slew_rise and slew_fall at 4 corners: worst 3.54 and 11.0 V/us (ss); blk_core_law: ratio 5.90 to 5.95 at the 4 corners, and the detector off at rest on 10 mismatch samples a corner (run while designing, not in CI) |
| DR-3 | mirror pole missing from the PM budget | rest tail 2 uA; load 4 x 15/4 a side (its pole 1.8 to 2.0 MHz, under the planned 3 GBW: the offset needed the area); sense units separate from the mirror | row pm at 4 corners x 3 vcm: worst 68.6 deg; blk_core_ac prints the mirror pole |
| DR-4 | no headroom at 1.3 V input | P devices from a Vsg table: pfet_01v8 needs 1.15 V at sf cold, pfet_01v8_lvt 0.71 V, so the load, MP and the P loop are lvt; MP 210/1.5 (Vsg 0.66 V at sf); pair units W/L 4 | row gain at vcm 1.3: 71.9 dB at sf, 74.7 at ss; blk_vsg prints the table |
| DR-5 | class-AB stack does not fit 1.62 V | the whole P loop pfet_01v8_lvt at L 1.5 um, the N loop nfet_01v8 at L 0.75 um | rows slew_fall at ss and sf (11.0, 16.5 V/us); blk_abbias: smallest stack headroom 217 mV (sf) |
| DR-6 | detector cannot see I1 | a sense unit a side (1:4, same gates and sources) drains into the detector | blk_core_law (both signs reach the clamp); planted fault detector_sink_swapped (rectifier A never fires) fails slew_rise |
| DR-7 | class-AB current imbalance swamps the offset | floating current 0.2 uA; the pg source mirrored from a local diode fed by a twin of the ng sink, its drain lifted to about Vsg(MP) | row offset_sigma: 1.004 mV on 40 samples at tt (mean +0.16 mV); abbias share 0.15 mV (sizing/core.py --offset) |
| DR-8 | start-up bench passes a dead reference | the startup figure is refused below an absolute floor (measure/startup.py, tested); every row bench prints the reference voltage and tail current and gives no figure off their window; blk_ref_zero shows the start-up-less copy holding zero for 40 us | row startup at 4 corners (at most 12.5 us); planted fault startup_never_fires |
| DR-9 | no bench closes the switch onto old charge | the sample bench steps half its inputs during hold, both signs | rows function_tt and function: at most 0.016 mV |
| DR-10 | model omits phases that settling counts | model/driver.va carries the boost's build-up (the rectifier nodes charged by the sense imbalance, the rising edge's kick, the clamp's transient overshoot, the decay), the load mirror's doublet with its large-signal recovery, the pair's knee, p2 through the output side's devices (MP, MN, the floating pair and ng's pole), the Rz zero, the switch's Ron into the 5 pF and the offset; each fitted by model/fit.py from block decks at the corner (core boost law, a core boost step with the driver's own edges, core AC, output side DC, AC and ng's large-signal course, switch Ron) | row model_agreement at 4 corners (model bench, `signoff run`): open, unmet after the recorded attempts (docs/failures.md, items 26 to 29; signoff/pending). With the core on transistors and the output side on the model the step agrees within 1.4% (rising) and 0.3% (falling) at tt and 3.5% / 3.2% at ss (hand runs while designing, not CI): the first stage's model is what misses |
| DR-11 | sampling switch weak at ss cold | lvt transmission gate, NMOS 13/0.15, PMOS 27/0.35 | blk_switch_ron at 4 corners (run while designing, not in CI): worst 759 ohm at ss |
| DR-12 | CI time had no budget | benches aimed short; faults on the startup, step, sample and model benches and the core's LVS; the model bench's block decks run four at a time | .ci/run on a clean clone of 7ed186f: 12.1 min of wall time, 51 CPU-minutes, on 8 cores (README.md) |
| DR-13 | boost bench could not read the forced current | the boost bench reads the largest tail from two overdriven core copies at its own vcm (from their Rs voltages, and their o1 currents beside) and forces the difference at the tail test point; at vcm 0.5 the copies carry only what the tail's headroom passes (3.7 uA at tt), so forcing the 0.9 V figure there would pull the tail node below vss | row pm_boost |
| R2-1 | the NMOS output gate can't shed its compensation charge on a rising step (held: in the split-Cc variant of blk_outstage_step ng takes 1.9 to 4.2 us and rising settling 2.2 to 4.4 us) | Cc and Rz from out to pg only; ng follows through the floating pair | the project's row ng_recover_rise (step bench, at most 1.0 us): 0.61 to 0.81 us; row settle_rise |
| R2-2 | the sample bench reads 0 mV when the capacitor never tracks (held for the plan's measurement) | measure/sample.py gives no figure unless the capacitor ends each track within 5 mV of the input and starts it at least 0.7 V away | tests/test_measure.py; planted fault sample_clock_inverted fails function_tt |
| R3-1 | the clamp did not bound the boosted tail in transient (20.1 uA against a DC clamp of 11.7 uA at tt, 1.69 to 1.77x; forced there, pm_boost 36 deg at tt) | the clamp's gates from a local two-unit diode, 40 short units (nfet_01v8 1/0.5) whose channel charge kicks ncl by about 5 mV (docs/failures.md, item 22) | the project's row tail_peak_ratio (step bench, at most 1.3): 1.17 to 1.20 at the four corners; row pm_boost at the forced peak: worst 56.1 deg (ff, vcm 1.3) |
| R3-2 | the step rang: 181 mV undershoot, 93 mV overshoot, re-boosting | follows from R3-1: the bounded boost no longer overshoots its target | step bench prints overshoot_rise_mv and undershoot_fall_mv: 0.05 to 24 mV and 6.7 to 38.5 mV over the four corners (README) |
| R3-3 | no mismatch samples where matching matters besides offset | none needed for the rest state: the detector's rest output stays at tens of picoamperes on every sample (idle bench, idet_rest_na, an estimate from the clamp's drain voltage); the falling slew's margin is set with item 24 of docs/failures.md | the project's rows slew_rise_mismatch, slew_fall_mismatch, settle_rise_mismatch, settle_fall_mismatch (step bench) and iq_mismatch (idle bench), 10 fixed-seed samples at tt: worst 3.23 and 2.03 V/us, 1.30 and 1.23 us, 16.6 uA (the reference's own mismatch moves the whole current) |
| R3-4 | the crossings were not run from the project | none in the circuit; the boost bench mended (item 30) | `make crossings` (crossings/driver.toml, outside signoff/), run once on the extracted core: docs/crossings.md. Every block bench worked at every crossing; missed there: pm_boost at fs 85 C 1.98 V (no margin), pm_boost without a figure at vcm 0.5 at two cold corners, ng_recover_rise 1.07 us at ff with res and cap high, slew_fall_mismatch in some samples at two corners. The missing figures at vcm 0.5 were the boost bench's: it now makes up the shortfall of the driver's own tail mirror in triode (docs/failures.md, item 30; pm_boost 72.0 and 67.3 deg there, hand runs of the boost bench at those two crossings). The other three stay in signoff/pending, each with its attempts outside the core (items 31 and 32) |
| R3-5 | a circuit fault stops reaching a drawn block | the detector's fault patches cells/det.spice and layout/core.py alike, with build = "make layout" | planted fault detector_sink_swapped fails slew_rise on the extracted core |
| R3-6 | one forced tail for every vcm pulls the tail below vss at 0.5 V | the boost bench forces each vcm's own DC maximum times the transient ratio, both read in its own deck | row pm_boost at vcm 0.5, 0.9 and 1.3 |
| R3-7 | the peak read through Rs carries the tail's C dv/dt while the input moves | the step and boost benches take the peak from 30 ns after each input edge's start (the edge lasts 20 ns) | row tail_peak_ratio |
| R3-8 | kind analog cannot hold the whole driver, and a layout fault voids inner probes | signoff/core.toml has one DC row on the core alone (boost_ratio, from benches/blocks/core_boost_law.spice); the layout fault is aimed at lvs | signoff/core.toml: DRC, LVS, boost_ratio 5.69 (ss) to 6.18 (ff); planted fault sense_drain_on_o1 fails lvs |
| R3-9 | the model would be fitted at the wrong bias and could not be caught by its fault | every fit deck (model/fit/*.spice) is biased by cells/ref at the corner; gm1, its growth and the mirror pole come from the core's AC at vcm 0.5, 0.9 and 1.3 V; the boost law and the largest tail against the higher gate from a DC sweep; the output side's large-signal laws from DC sweeps and ng's course from a stepped pg; the model's own settling is a project row at every corner | rows model_settle_rise and model_settle_fall (the model bench, 4 corners); planted fault miller_cap_oversized (Cc drawn 72 x 72 um), aimed at model_settle_rise: the refitted model settles in 4.6 us at tt |

Figures are from `signoff run signoff/driver.toml` unless a block bench is named; block benches were
run with `signoff sim signoff/driver.toml BENCH` at the four locked corners while designing, and CI does not run
them.
