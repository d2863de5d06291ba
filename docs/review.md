# Review table

The project's record of the findings of the design review of the plan ("sessile-driver: design review of the
plan", DR-1 to DR-13) and of the cases of the second review of the plan (R2-1, R2-2), each with the row, bench or
planted fault that covers it here, or "not yet" and why. Rows named are those of signoff/driver.limits.toml;
benches are in benches/ and benches/blocks/; faults in tests/faults/. Every circuit figure here is from the
schematic (no block is drawn yet).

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
| DR-10 | model omits phases that settling counts | not yet: the model is not built | not yet (signoff/pending: model) |
| DR-11 | sampling switch weak at ss cold | lvt transmission gate, NMOS 13/0.15, PMOS 27/0.35 | blk_switch_ron at 4 corners (run while designing, not in CI): worst 759 ohm at ss |
| DR-12 | CI time had no budget | benches aimed short; faults on the startup, step and sample benches | .ci/run on a clean clone: 44 s of wall time, 3.5 CPU-minutes, on 8 cores (README.md) |
| DR-13 | boost bench could not read the forced current | the boost bench reads the largest tail from two overdriven core copies at its own vcm (from their Rs voltages, and their o1 currents beside) and forces the difference at the tail test point; at vcm 0.5 the copies carry only what the tail's headroom passes (3.7 uA at tt), so forcing the 0.9 V figure there would pull the tail node below vss | row pm_boost |
| R2-1 | the NMOS output gate can't shed its compensation charge on a rising step (held: in the split-Cc variant of blk_outstage_step ng takes 1.9 to 4.2 us and rising settling 2.2 to 4.4 us) | Cc and Rz from out to pg only; ng follows through the floating pair | the project's row ng_recover_rise (step bench, at most 1.0 us): 0.61 to 0.81 us; row settle_rise |
| R2-2 | the sample bench reads 0 mV when the capacitor never tracks (held for the plan's measurement) | measure/sample.py gives no figure unless the capacitor ends each track within 5 mV of the input and starts it at least 0.7 V away | tests/test_measure.py; planted fault sample_clock_inverted fails function_tt |

Figures are from `signoff run signoff/driver.toml` (schematic) unless a block bench is named; block benches were
run with `signoff sim signoff/driver.toml BENCH` at the four locked corners while designing, and CI does not run
them.
