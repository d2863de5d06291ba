Design review
=============

This table keeps every finding of the design reviews of sessile-driver: DR of the plan, R2 of its second round,
R3 of the first circuit, R4 of the drawn core and the model, and R5 of the ratio-detector core, its slow corner over
mismatch and its model; L rows are findings made on the circuit after those reviews. Each row gives the failing
case, its severity, the fix or the reason for none, and the row, bench, planted fault or test that covers it. The
figures stand in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - Tail forced to its boosted value, every corner. A weak-inversion gm1 grows with the tail, so the boosted
       crossover passes p2 and the phase margin falls far under 55 deg.
     - major
     - The growth of gm1 is bounded by degeneration (Rs, res_high_po) and by a clamp mirrored from the reference.
       The output stage's current is raised for p2, and the Rz zero sits on p2.
     - row pm_boost (boost bench) at every corner, vcm and switch state; blk_core_ac at rest and forced
   * - DR-2
     - Slew at ss_m20C_1v62. The budget used typical I0 and Cc, and a detector gain near 0.8 multiplies its own
       spread through 1/(1 - k).
     - major
     - The clamp sets the largest tail, and the detector's gain reaches it at every corner and sample. The slew
       budget counts each corner's I0 and Cc, the build-up and the sense share.
     - rows slew_rise and slew_fall (step bench); blk_core_law (the clamp is reached)
   * - DR-3
     - Every corner at rest. A load sized for offset puts the mirror pole near the unity-gain frequency, and its
       doublet costs phase margin.
     - major
     - The rest tail is set so that the load keeps both its offset share and its pole, and the sense units are
       separate from the mirror. The pole stays under the planned three times GBW, because the offset needs the
       load's area.
     - row pm (loop bench) at every corner and vcm; blk_core_ac prints the mirror pole
   * - DR-4
     - Input at 1.3 V, ss and sf cold at 1.62 V. The o1-side pair device sits under Vsg(MP), and pfet_01v8 leaves
       it no headroom.
     - major
     - P devices are chosen from a simulated Vsg table, so the load, MP and the P translinear loop are
       pfet_01v8_lvt and MP is wide for a low Vsg. sf_m20C_1v62 is locked as a corner.
     - row gain (loop bench) at vcm 1.3 V at ss and sf; blk_vsg
   * - DR-5
     - Class-AB stack at ss cold, 1.62 V. Two pfet_01v8 Vsg and a Vdsat do not fit under the supply, so the
       floating PMOS turns off and the falling slew collapses.
     - major
     - The whole P loop is pfet_01v8_lvt at one length and the N loop nfet_01v8 at one length. Each stack is
       checked against the supply.
     - row slew_fall (step bench) at ss and sf; blk_abbias (stack headroom)
   * - DR-6
     - Every step. With a mirror load only the diode side can be copied, so a PMOS copy reads I2 twice and the
       boost never fires.
     - major
     - A sense unit on each side, a fraction of the pair on the same gates and sources, drains into the detector.
     - blk_core_law (both signs reach the clamp); fault detector_sink_swapped
   * - DR-7
     - Offset at tt under mismatch. The class-AB bias's current imbalance is drawn from o1 and swamps the input
       offset.
     - major
     - The floating current is cut to 0.2 uA with large mirrors. The pg source is mirrored from a local diode fed
       by a twin of the ng sink, with its drain lifted near Vsg(MP).
     - row offset_sigma (offset bench); the offset budget in the datasheet (sizing/core.py --offset)
   * - DR-8
     - A reference stuck at zero. Its t95 against its own final value passes, and AC benches may start from the
       zero state.
     - major
     - No start-up figure is given below an absolute current floor. Every row bench prints the reference voltage
       and the tail current and gives no figure outside their window.
     - row startup (startup bench); fault startup_never_fires; blk_ref_zero
   * - DR-9
     - The SAR input steps during hold, so the switch closes onto old charge and the kick saturates o1. No bench
       simulated it.
     - moderate
     - The sample bench steps half its inputs during hold, with both signs, and judges the error on the capacitor.
     - rows function_tt and function (sample bench)
   * - DR-10
     - model_agreement at ss. The model had no boost lag, no mirror doublet and no switch RC, and a damping change
       moves a 1 mV crossing by half a ringing period.
     - major
     - The model carries the boost's build-up and decay, the mirror's doublet, the pair's knee, p2 through the
       output side, the Rz zero, the switch's Ron and the offset, each fitted from block decks at the corner.
     - row model_agreement (model bench) at every corner
   * - DR-11
     - Sampling switch at 1.62 V and -20 C, mid-range input. Both switch devices sit near threshold, and Ron was
       specified at typical only.
     - moderate
     - An lvt transmission gate, sized for a Ron of at most 1 kOhm over 0.5 to 1.3 V at every corner.
     - blk_switch_ron at every corner (not in CI)
   * - DR-12
     - The mismatch samples, every corner, the model bench, extraction and the faults had no CI time budget.
     - moderate
     - Benches are kept short, faults are aimed at short benches and the model bench's block decks run in
       parallel, against the specification's aim of 30 minutes.
     - the CI time recorded in the README
   * - DR-13
     - Once the core is extracted no device current can be probed, so the boost bench cannot read the current to
       force.
     - moderate
     - The largest tail is read from two overdriven core copies at the bench's own vcm (from their Rs voltages),
       and the difference is forced at the tail test point.
     - row pm_boost (boost bench)
   * - R2-1
     - Rising step with Cc split between the output gates. The only pull-down of ng is the floating-current sink,
       so MN stays on for microseconds and rising settling misses.
     - major
     - Cc and Rz go from out to pg only, and ng follows through the floating pair.
     - row ng_recover_rise (step bench); row settle_rise; blk_outstage_step
   * - R2-2
     - A sampling capacitor that never tracks. The sample bench read no error.
     - major
     - measure/sample.py gives no figure unless the capacitor ends each track near the input and starts it far
       from it.
     - tests/test_measure.py; fault sample_clock_inverted (row function_tt)
   * - R3-1
     - Step bench, every corner. The clamp's gate line is kicked at each boost, so the tail overshoots the DC clamp
       after the edge, and forcing that peak leaves pm_boost under 55 deg.
     - major
     - The clamp's gates come from a local two-unit diode, and the clamp units are short, with little channel
       charge. The step bench prints the peak over the clamp, and the boost bench forces each vcm's own peak.
     - row tail_peak_ratio (step bench); row pm_boost (boost bench)
   * - R3-2
     - Step bench. The output rings two or three times, and the overshoot passes the dead zone and boosts again.
     - moderate
     - Follows from R3-1, since the bounded boost no longer overshoots its target. The overshoot and undershoot are
       printed.
     - overshoot_rise_mv and overshoot_fall_mv (step bench), in the datasheet
   * - R3-3
     - Mismatch only in the offset bench, while the detector's rest state and the boost's symmetry set the slew,
       the settling and the idle current.
     - moderate
     - Project rows on ten fixed-seed samples at tt for the step and the idle current. The detector's rest output
       is printed (idet_rest_na, idle bench) and stays negligible, so it has no row.
     - rows slew_rise_mismatch, slew_fall_mismatch, settle_rise_mismatch and settle_fall_mismatch (step bench);
       row iq_mismatch (idle bench)
   * - R3-4
     - Only the reference and switch benches had been run at the crossings of the specification's ranges.
     - moderate
     - None in the circuit. The crossings run outside signoff/, and the boost bench was mended at vcm 0.5 V. What
       missed there stays in signoff/pending.
     - make crossings (crossings/driver.toml) and its record
   * - R3-5
     - Once the core has a layout, a patch to cells/det.spice changes nothing that is simulated, so
       detector_sink_swapped stops failing.
     - moderate
     - A slip in the core patches cells/det.spice and layout/core.py alike, built by make layout.
     - fault detector_sink_swapped (row slew_rise, core extracted)
   * - R3-6
     - Boost bench at vcm 0.5 V. The tail's headroom passes less than at 0.9 V, so one forced figure for every vcm
       pulls the tail node below vss and voids the run.
     - moderate
     - Each vcm forces its own DC maximum times the transient ratio, both read in the same deck.
     - row pm_boost (boost bench) at vcm 0.5, 0.9 and 1.3 V
   * - R3-7
     - 20 ns input edges. The tail node's C dv/dt reads as tail current through Rs, and extraction adds to it.
     - minor
     - The peak is taken once each input edge has passed.
     - row tail_peak_ratio (step bench)
   * - R3-8
     - Kind analog cannot hold the whole driver, so a core.toml bench with ref or outstage fails, and under a
       layout fault only labelled top-cell nets can be probed.
     - moderate
     - signoff/core.toml has one DC row on the core alone (boost_ratio), and the layout fault is aimed at LVS.
     - signoff/core.toml (DRC, LVS, row boost_ratio); fault sense_drain_on_o1
   * - R3-9
     - Model fit on an ideal IU, a typed gm1 and vcm 0.9 V only, with nothing fitted on the falling edge's path
       through ng. A fault aimed at model_agreement cannot fail, because the model refits to the faulted blocks.
     - major
     - Fit decks are biased by cells/ref.spice, gm1 comes from the core's AC at three vcm, and the output stage is
       fitted on a large-signal step. A project row on the model's own settling is the target of the model's fault.
     - rows model_settle_rise and model_settle_fall (model bench); fault miller_cap_oversized; row model_agreement
   * - R4-1
     - Step at tt, every mismatch sample. The tail collapses while the load mirror still holds the boosted current,
       so the output undershoots, and on recovery rectifier A fires again or not as mismatch decides.
     - major
     - The slew detector ends the boost before the pair balances. It compares the on side's sense current against
       a multiple of the off side's, so the boost fades while the off side still carries a small share, and it
       uses small sense devices that do not hold the off side's level. The load mirror then never carries the
       boosted current on its diode side, and re-entry needs a real overdrive instead of a mismatch-sized margin.
     - rows refire and lobes at every corner, refire_mismatch and lobes_mismatch on ten samples (step bench);
       stretch rows settle_rise_spread and settle_fall_spread
   * - R4-2
     - Falling step at tt. ng jumps, MN dives the output, Cc pulls pg and the output rebounds above its final
       value, so slew_fall reads by which side of the 90% level the trough lands.
     - moderate
     - Cn (cap_mim_m3_1, 0.2 pF from ng to out) lets the output's fall pull ng down, so the boost's I Rz kick
       on pg no longer makes MN dive. The falling edge lands near its final value with a small rebound, and the
       ratio detector lets go before the pair balances, so there is no kick at the boost's end. The remaining
       rebound is largest at the fast hot corner; no row bounds it, the datasheet prints it.
     - rebound_fall_mv and overshoot_fall_mv (step bench); rows slew_fall and slew_fall_mismatch
   * - R4-3
     - Boost bench at fs 85 C 1.98 V. Vsg(MP) is so small that the load's output devices leave saturation at the
       forced tail, so pm_boost has no margin and the step overshoots.
     - major
     - fs_85C_1v98 is locked as the fifth corner, and every locked row runs there. With the ratio detector, Rs at
       14 kOhm, the floating class-AB current raised four times (0.8 uA), Cc at 34 x 33 um, Rz at 21 kOhm and
       Cn, pm_boost is met there, and gain at sf_m20C_1v62 holds (the failures note, items 34 to 40).
     - every locked row at fs_85C_1v98 (pm_boost on the boost bench), gain at sf_m20C_1v62 (loop bench)
   * - R4-4
     - Model bench at tt. The model's boost fires again after the slew where the nominal transistors' does not,
       and its falling tail is too slow, so its settling misses the transistors'.
     - major
     - The model is refitted on the new core, with its boost ending where the transistors' does.
     - row model_agreement (model bench) at five corners
   * - R4-5
     - Figures of the first circuit stood in the review table, the same figures were repeated in several
       documents, and the review table was not where the specification puts it.
     - minor
     - doc/ is the one documents folder, with this table, and each figure stands once, in the datasheet.
     - the documents
   * - R4-6
     - Cells and benches opened with summaries of ports and steps, the crossings runner hashed files and ran git
       show, and the boost bench repeated its loop analysis.
     - minor
     - Files open with one line and devices carry short reasons. crossings/run.py is cut to its job, and
       benches/boost.spice has one analysis block.
     - reading
   * - R4-7
     - Step at ss. The falling dive carries the output past the 10% level. Without it the edge runs at the rising
       mid-slew rate, near the 2 V/us limit, and under it on a sample at tt.
     - major
     - Keep a dive that lands without rebounding, or first give the tail headroom near 0.5 V.
     - rows slew_fall and slew_fall_mismatch (step bench)
   * - R4-8
     - A 5% spread bar on ten samples. The estimator's choice and the confidence interval both straddle the bar, so
       it cannot be decided.
     - moderate
     - The cliff is judged per sample (re-fire and lobe rows), and the spread is printed as stretch rows.
     - rows refire, lobes, refire_mismatch and lobes_mismatch; stretch rows settle_rise_spread and
       settle_fall_spread
   * - R4-9
     - The new step figures, worded loosely. At tt the trough stays above final, at sf a running minimum from the
       edge reads the input's kick, under detector_sink_swapped no boost ends, and a failed meas voids the run.
     - moderate
     - The figures are computed in measure/step.py against running extremes from the edge's 50% crossing. A
       monotonic edge gives 0, and no re-fire figure is given when no boost fired.
     - tests/test_measure.py; rows refire, lobes and slew_fall and figure rebound_fall_mv (step bench)
   * - R4-10
     - Model fit at fs 85 C 1.98 V. The fit decks held o1 far under vdd and typed the mirror's saturation voltage,
       while pg sits close to vdd there, so the model's mirror loses gain where the transistors stay saturated.
     - major
     - The model's fit decks hold o1 at the corner's own rest level of pg, and the mirror's loss of Vsd is fitted
       at rest and at the boosted tail.
     - row model_agreement (model bench) at fs_85C_1v98
   * - R4-11
     - Fitting the model by simulating it inside the fit's searches takes hundreds of model runs a corner and
       could double the CI time.
     - moderate
     - Closed-form block fits, or a few tens of model runs a corner.
     - the CI time recorded in the README
   * - R5-1
     - Model bench at sf and ff. Up to about 0.55 us the model follows the transistors within a millivolt, but
       features of a millivolt near the 1 mV band, a hold of the model's at sf and a return of the transistors' at
       ff, decide 15 to 30% of the settling time.
     - major
     - The model is compared where the band is decided (open, with the model's next fit), and the circuit's
       return is printed on each edge at every corner and sample.
     - row model_agreement (model bench; open in signoff/pending); stretch rows return_stretch,
       return_mismatch_stretch and return_mismatch_slow_stretch (step bench)
   * - R5-2
     - Falling step at the fast-P corners. As the slew ends, the slew current in Rz vanishes and the output jumps
       past its final value by its speed times Rz Cc, about 47 mV at ff 85 C.
     - moderate
     - Rectifier B lets go earlier (a ratio of 4), which the lever table showed to cut the jump by half without
       costing a locked row's margin; Rz either way costs one. What is left is printed.
     - figures overshoot_fall_mv and return_fall_mv (step bench); the lever table in the failures note
   * - R5-3
     - Model bench at sf, rising. The model holds 2 mV short with its tail at rest where the transistors are within
       a fraction of a millivolt.
     - major
     - Open: the model's load mirror and phase margin, refitted on this circuit.
     - row model_agreement at sf_m20C_1v62 (open in signoff/pending)
   * - R5-4
     - Lines of the model. The model and its fit outweigh the circuit's cells.
     - minor
     - Open: a model node that no comparison needs goes with the next fit.
     - reading
   * - R5-5
     - CI where python3 is the distribution's own. pip refuses to install outside a virtual environment, so the
       run stops at its first step.
     - moderate
     - .ci/run installs its Python packages into a virtual environment under build/ and puts it first on PATH.
     - bash .ci/run on a clean clone (a python3 that accepts pip); its install and test steps with Debian's
       python3, which refuses pip, first on PATH
   * - R5-6
     - Idle bench over mismatch at tt. The spread of the idle current brings its worst samples within a few
       percent of the limit.
     - minor
     - The datasheet gives the samples' mean, sigma and worst, and the worst sample stays under the limit.
     - row iq_mismatch (idle bench)
   * - R5-7
     - Step at tt, one sample. The boost lets go far short of final and the output returns past final by about
       2 mV, which the overshoot figure does not show, while settling moves by a fifth.
     - major
     - The return (the largest excursion of either sign after the output first reaches its final value) is
       printed at every corner and sample and held as a stretch row at 0.5 mV.
     - tests/test_measure.py; stretch rows return_stretch, return_mismatch_stretch, return_mismatch_slow_stretch
   * - R5-8
     - The model's operating point without initial conditions. gmin and source stepping fail and ngspice's fallback
       lands on a false state.
     - major
     - Open: bounded device laws and rail limits in the model, an operating-point check in its bench.
     - the model bench's operating-point check (to be built)
   * - R5-9
     - The model's loop. Its unity-gain frequency matches the transistors' but its phase margin is several degrees
       higher, which matching the unity-gain frequency cannot show.
     - major
     - Open: the phase margin fitted from the output side's poles; small steps and fixed-time errors compared.
     - model bench figures (to be built)
   * - R5-10
     - Model bench at ff, rising. The transistors hold 1 to 2 mV with the tail at rest where the model does not.
     - major
     - The hold came from the bias line nb (R5-12), now mostly kept off it; the model is refitted with the next
       fit.
     - row model_agreement at ff_85C_1v98 (open in signoff/pending)
   * - R5-11
     - Levers on the fast corner's return and the slow corner's slew. A smaller Rz costs pm_boost at sf, an earlier
       release of rectifier B costs slew_fall at ss, and a smaller Rs raises the boosted gm1.
     - moderate
     - A table of the levers at ss, sf and ff before each cell change; a change stands only where every locked
       row keeps its margin.
     - the lever table in the failures note
   * - R5-12
     - Step at ff 85 C. The step kicks the shared bias line nb, which relaxes over half a microsecond and holds the
       output through the ng sink and the P stack's sink.
     - major
     - The tail takes its gate from a local line (the tail node's kick no longer reaches nb), and nb's met3 line in
       the drawn core no longer runs beside the tail's and y's. The rest of the kick is printed.
     - figures nb_kick_rise_mv and nb_kick_fall_mv (step bench); row startup (startup bench)
   * - R5-13
     - The model's residual at the boost's end hangs on a single load-mirror capacitance, which the boost changes.
     - moderate
     - Open: the mirror's capacitance as the boost sets it, with the next fit.
     - row model_agreement at sf and ff (open in signoff/pending)
   * - R5-14
     - Step at ss cold over ten samples. Mismatch takes the rising and falling slews under the limit, and where the
       boost starts and lets go moves with the sample.
     - major
     - The slew there follows the clamp, so the clamp's diode, feed and mirror are built of series-parallel units
       for matching; the onset and release are printed per edge.
     - rows slew_rise_mismatch_slow, slew_fall_mismatch_slow, settle_rise_mismatch_slow and
       settle_fall_mismatch_slow (ten samples at ss and sf); figures onset_*_ns and release_*_mv
   * - R5-15
     - Step at 0.5 V input. The tail's sink runs out of Vds, so the rest tail sags and the loop is slowest where the
       falling edge settles.
     - moderate
     - The tail's local diode sits at the tail's own Vds through a follower on inp, so the tail keeps its current.
     - row tail_rest_ratio (step bench)
   * - L-1
     - Loop with out carrying inn's gate, sf cold at vcm 1.3 V and ff at 1.62 V, low passives: boosted margin
       under 55 deg.
     - moderate
     - Open: each mend tried cost the slew at ss.
     - rows pm, pm_boost (double injection); signoff/ranges.toml
   * - L-2
     - Step at ss hot, 1.98 V, high passives: the boost let go short of the 90% level (1.96 V/us).
     - moderate
     - Rectifier A: ratio 6, dead zone 2 IU.
     - row slew_rise at ss_85C_1v98_rchigh (signoff/ranges.toml)
