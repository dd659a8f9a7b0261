# Maucap design review: where each finding is tested

The serious findings R1 to R10 of the Maucap design review, each with the test or run that covers
it in this project, or "not yet" with the reason. Benches are run by `signoff run
signoff/maucap.toml`; tests by `python -m pytest tests`. Figures are in the README's results
table, from the run it names.

| Finding | Test or run | State |
|---|---|---|
| R1 S_A opens first; the loop is never open | `xschem/ctn.sch` puts S_A on ph1e and S_B and the drives on ph1; the sequencer bench (`benches/sequencer_tb.sv`, rows phase_overlap, phase_ticks, phase_table) checks ph1e inside ph1; the `drives` bench prints `sa_before_sb_ns` (row sa_opens_first, tt and ss_cold); the seeded transient-noise run of the readout at tt (`transient_noise`, row transient_noise) sets the spread of the switched circuit's output against the closed form's OTA parts at the same S_no. | Covered at tt. The transient run injects the OTA's noise only (a transient has no switch kT/C); 64 samples give its spread within about 9 % (one sigma). |
| R2 the held noise at S_B's opening, counted once | `budget/held.py`, tests `test_held_hand_case`, `test_held_switch_architecture_form`, `test_held_switch_limit_large_cds`, `test_reset_charge_of_a_cancels`, `test_ph2_part_is_one_sample`; the `resolution` bench prints `held_af` from the ph1 loop's own bandwidth `bw1_hz` (A floating); the `transient_noise` bench (see R1) checks the OTA's held and aliased parts together in the switched circuit. | Covered. |
| R3 feedback polarity | The `gain` bench's sign (+0.9 mV/fF, rows gain and gain_drift); the `ph1loop` bench in both chop states (row ph1_loop_pm); the `loop` bench in both chop states (row phase_margin) and its fault `tests/faults/crossed_chop.patch`, which must fail phase_margin. | Covered. |
| R4 eq. 11 as printed is pi/2 low | Tests `test_corrected_eq11_equals_its_series_and_printed_is_two_over_pi`, `test_eq7_equals_its_series`, `test_eq9_equals_its_series`, `test_combined_equals_cds_for_white_noise`, `test_design_review_r4_figures`; the `resolution` bench's post calls the same function as the budget (`budget.resolution.mdc`). | Covered. |
| R5 DC operating point of the small-signal benches | `resolution` uses ideal 1e9 H inductors as DC paths and core_dc's ideal CM loop, and prints `ota_in_cm_v`, `ota_out_cm_v`, `a_cm_v`; `loop` uses an ideal source behind a large inductor. | Covered for the operating point. **Not yet:** the printed comparison with the ph2 levels of the transient (the readout benches do not yet print the OTA's common mode in ph2). |
| R6 switches that pass vex | `xschem/ctn.sch`: pfet_01v8_lvt with its n-well on vex for mass and refd to vex, NMOS to vss; `drives` prints `tau_mass_ns`, `tau_refd_ns` (rows drive_tau_mass, drive_tau_refd at tt and ss_cold) and `refd_lead_ns`; `gain` prints `mass_err_pct` and `refd_err_pct` at the end of ph2; `startup` (bias block) and `readout_startup` (the whole readout, row readout_cm_settles) bring vex up before vdd. | Covered at tt for the whole readout, at every corner for the bias block. |
| R7 CMFB frozen in reset and at power-up | `xschem/cmfb.sch` precharges on `init`; the sequencer bench checks init and the reset configuration after every reset; the readout benches measure after the 32-sample warm-up from a chop-period boundary; `startup` prints the time to bias for 1 us and 1 ms ramps at every corner (rows bias_current, bias_starts); `readout_startup` ramps vdd in 1 us and 1 ms with vex first, releases rst_n 20 us after the ramp and prints the samples until the output common mode has settled (row readout_cm_settles, tt); `cmloop` prints the CM error (row cm_error). | Covered at tt. **Not yet:** the readout's start-up at the other corners, and the datasheet figure for rst_n release (no datasheet yet). The first sample after release has a CM error of about -0.5 V, settled by sample 14. |
| R8 entering reset mid-sample | The sequencer bench asserts rst_n in each of the 16 ticks at three places in the tick and prints `overlap_ticks`, `chop_outside_ph1e`, `min_gap_ticks` (rows phase_overlap, chop_inside_ph1e, phase_gap); the fault `tests/faults/reset_overlap.patch` must fail phase_overlap. | Covered. |
| R9 input common-mode headroom | `xschem/ota.sch`: the input pair's well on its common source, one tail device; `bias` makes vcm = 0.65 V from an NMOS diode, not a fraction of vdd; the `headroom` bench (rows headroom_in, headroom_out at tt and ss_cold). | Covered at rest. The margin at +-0.3 V per output is printed (`headroom_out_mv`) and is under 50 mV at tt (see the README). |
| R10 C_CDS and the held share | `python -m budget.sizing` (sizing table, in `doc/budget.md`); the `resolution` bench's `held_af`. | Covered; the held share misses its 32 aF target (budget and bench), listed in the README and as an expected failure of the budget's tests. |
