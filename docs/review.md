# Review table

The project's record of the findings of the design review of the plan ("sessile-driver: design review of the
plan", DR-1 to DR-13) and of the cases of the second review of the plan (R2-1, R2-2), each with the row, bench or
planted fault that covers it here, or "not yet" and why. Rows named are those of signoff/driver.limits.toml;
benches are in benches/ and benches/blocks/; faults in tests/faults/. Every circuit figure here is from the
schematic (no block is drawn yet).

| # | finding | fix in the circuit | covered by |
|---|---|---|---|
| DR-1 | pm_boost unreachable: a weak-inversion gm1 grows with the tail | degeneration Rs (res_high_po) in the pair so that gm1 grows about 2x while the tail grows 6x; clamp at 6x; output stage quiescent 7.5 uA; Rz on p2 | row pm_boost at 4 corners x 3 vcm (boost bench); blk_core_ac prints gm1 at rest and boosted |
| DR-2 | slew budget at ss; k window impossible | the clamp, a mirror of nb, bounds the boosted tail; the detector's gain reaches it at every corner | rows slew_rise and slew_fall at 4 corners; blk_core_law prints the boosted tail and the ratio at 4 corners and under mismatch |
| DR-3 | mirror pole missing from the PM budget | rest tail 2 uA; load sized against its pole; sense units separate from the mirror | row pm at 4 corners x 3 vcm; blk_core_ac prints the mirror pole |
| DR-4 | no headroom at 1.3 V input | P devices chosen from a Vsg table (pfet_01v8_lvt); the locked corner sf_m20C_1v62 | row gain at vcm 1.3 at sf and ss; blk_vsg prints the table |
| DR-5 | class-AB stack does not fit 1.62 V | one low-Vth P type in the translinear loop; stack margins computed | rows slew_fall at ss and sf; blk_abbias prints the stack headroom |
| DR-6 | detector cannot see I1 | sense units of the pair (same gates and tail) drain into the detector | blk_core_law; the planted detector fault (tests/faults/) |
| DR-7 | class-AB current imbalance swamps the offset | floating current 0.2 uA; the pg source mirrored from a local diode fed by a twin of the ng sink | row offset_sigma (40 samples at tt); blk_abbias |
| DR-8 | start-up bench passes a dead reference | startup figure refused below an absolute floor (measure/startup.py, tested); every bench prints the reference voltage and tail current and gives no figure off their window; blk_ref_zero shows the start-up-less copy sitting at zero | row startup at 4 corners; the planted start-up fault |
| DR-9 | no bench closes the switch onto old charge | the sample bench steps half its inputs during hold, both signs | rows function_tt and function |
| DR-10 | model omits phases that settling counts | not yet: the model is not built | not yet (signoff/pending: model) |
| DR-11 | sampling switch weak at ss cold | transmission gate sized for Ron <= 1 kOhm over 0.5 to 1.3 V at every corner | blk_switch_ron at 4 corners |
| DR-12 | CI time had no budget | benches aimed short; faults on the short startup and step benches | CI time recorded in README.md |
| DR-13 | boost bench could not read the forced current | the boost bench reads the largest tail from overdriven core copies in the same deck (from their Rs voltages) and forces the difference at the tail test point | row pm_boost |
| R2-1 | the NMOS output gate can't shed its compensation charge on a rising step | Cc and Rz from out to pg only; ng follows through the floating pair | rows settle_rise (step bench); blk_outstage_step runs the split-Cc variant beside it |
| R2-2 | the sample bench reads 0 mV when the capacitor never tracks | measure/sample.py gives no figure unless the capacitor ends each track within 5 mV of the input and starts it at least 0.7 V away | tests/test_measure.py; the planted fault of an inverted SAR clock |
