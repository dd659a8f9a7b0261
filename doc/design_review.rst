Maucap design review: where each finding is tested
===================================================

Each finding of the Maucap design review, R1 to R32, with the test or run that covers it in this
project, or "not yet" with the reason. Benches run in ``signoff run signoff/maucap.toml`` (the
drawn core's rules, LVS and phase margin in ``signoff run signoff/core.toml``); tests in
``python -m pytest tests``. Figures are in the README's results table, from the run it names.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Finding
     - Test or run
     - State
   * - R1 S_A opens first; the loop is never open
     - ``xschem/ctn.sch`` puts S_A on ph1e, S_B and the drives on ph1; the sequencer bench checks
       ph1e inside ph1 (rows phase_overlap, phase_ticks, phase_table); ``drives`` prints
       ``sa_before_sb_ns`` (row sa_opens_first, every corner); ``transient_noise`` (row
       transient_noise, tt) sets the seeded transient's output spread against the closed form's
       OTA parts with S_no, f_c and bw1 from its own .noise and .ac in the same run.
     - Covered at tt for the transient; the transient has no switch kT/C, and its 32 samples give
       its spread within about 13 % (one sigma).
   * - R2 the held noise, counted once
     - ``budget/held.py`` and its tests (``test_held_hand_case``,
       ``test_held_switch_architecture_form``, ``test_held_switch_limit_large_cds``,
       ``test_reset_charge_of_a_cancels``, ``test_ph2_part_is_one_sample``); ``resolution``
       prints ``held_af`` from the ph1 loop's own bandwidth ``bw1_hz`` (A floating);
       ``transient_noise`` (see R1).
     - Covered.
   * - R3 feedback polarity
     - The ``gain`` bench's sign (rows gain, gain_drift); ``ph1loop`` in both chop states with A
       floating on the real ctn (row ph1_loop_pm, every corner); ``loop`` in both chop states on
       the extracted core (row phase_margin) and its fault ``tests/faults/crossed_chop.patch``
       (crossed input chopper in the layout), which must fail phase_margin.
     - Covered.
   * - R4 eq. 11 as printed is pi/2 low
     - Tests ``test_corrected_eq11_equals_its_series_and_printed_is_two_over_pi``,
       ``test_eq7_equals_its_series``, ``test_eq9_equals_its_series``,
       ``test_combined_equals_cds_for_white_noise``, ``test_design_review_r4_figures``; the
       ``resolution`` post calls the budget's own ``budget.resolution.mdc``.
     - Covered.
   * - R5 DC operating point of the small-signal benches
     - Every AC bench gives the CMFB's control node (the core's cmc port) and the floating nodes
       a DC path behind 1e15 H (``benches/lib/core_dc.spice``); ``resolution`` prints
       ``ota_in_cm_v``, ``ota_out_cm_v``, ``a_cm_v``; the readout's levels print ``cm_err_mv``.
     - Covered.
   * - R6 switches that pass vex
     - ``xschem/ctn.sch`` (lvt PMOS with the well on vex, NMOS to vss); ``drives`` on the real
       blocks prints the drive time constants (rows drive_tau_mass, drive_tau_refd, every corner)
       and ``refd_lead_ns``; ``gain`` prints ``mass_err_pct``, ``refd_err_pct``; ``startup`` and
       ``readout_startup`` bring vex up before vdd.
     - Covered.
   * - R7 CMFB frozen in reset and at power-up
     - ``xschem/cmfb.sch`` precharges on init; ``startup`` under the readout's reset load (rows
       bias_startup_fast, bias_startup_slow, every bias voltage, and vcm_level, every corner);
       ``readout_startup`` (row readout_cm_settles, 1 us ramp at every corner); the 1 ms ramp at
       tt outside CI (``make slow-ramp``, row readout_cm_settles_slow in
       ``signoff/slow_ramp.toml``): 5 samples (at most 31) in the run of 2026-12-24 04:51 UTC
       on the circuit of commit 80ca2e1.
     - Covered (the 1 ms readout case by that run outside CI); the rst_n release rule is in the
       Maucap datasheet, Start-up and reset.
   * - R8 entering reset mid-sample
     - The sequencer bench asserts rst_n in each of the 16 ticks at three places in the tick
       (rows phase_overlap, chop_inside_ph1e, phase_gap, phase_table: every phase low at once
       and held); the fault ``tests/faults/reset_overlap.patch`` (ph1 up at once in reset, ph2
       not forced low) must fail phase_overlap.
     - Covered.
   * - R9 input common-mode headroom
     - ``xschem/ota.sch`` (pair in its own well, one tail device); ``headroom`` (rows
       headroom_in, headroom_out, every corner).
     - Covered.
   * - R10 C_CDS and the held share
     - ``python -m budget.sizing`` (``doc/budget.md``); ``resolution`` prints ``held_af``.
     - Covered; the held share meets the architecture's 42 aF in the budget.
   * - R11 benches on the ideal bias
     - ``ota``, ``loop``, ``ph1loop``, ``cmloop``, ``headroom``, ``resolution``, ``drives`` run
       on the bias block and the real SC CMFB, its switches held as transistors in the phase
       under test; ideal parts only as DC paths behind 1e15 H.
     - Covered.
   * - R12 full scale on the cascodes' knee
     - ``xschem/bias.sch``: vcm from a current-mode reference, flat across corners, 0.75 V, and
       vcn set so that the sinks keep their margin (triode device 0.45/10); ``ota`` prints the
       secant gain at +-0.3 V per output (row ota_swing_gain, every corner); ``headroom`` prints
       the output side's margin at rest and at +-0.3 V (row headroom_out, every corner).
     - Covered.
   * - R13 output CM below vcm
     - ``xschem/bias.sch``: vbcm from a replica of one OTA half; the readout's own transient
       prints the output CM error (row cm_error, inl bench, every corner); ``cmloop`` gives the
       CM loop's margin through the real SC CMFB (row cm_loop_pm, every corner).
     - Covered.
   * - R14 vcm dragged at every reset
     - ``xschem/ctn.sch``: the mass-to-vss NMOS slower than refd's PMOS; ``xschem/bias.sch``:
       vcm from a class-AB follower servoed to the reference; ``drives`` prints
       ``refd_lead_ph1_ns`` (row refd_first, every corner); the readout's levels print
       ``vcm_dip_mv``, the largest over the first tick of ph1 of each level's eight samples (row
       vcm_kick, inl bench, every corner).
     - Covered.
   * - R15 guessed input capacitance
     - ``resolution`` reads the ph2 loop's noise gain (``inv_beta_ph2``) and its post derives the
       C_in that the estimate uses (``c_in_pf``), with the kit's MIM capacitors scaled by one C_A
       unit measured at the corner (``c_a_pf``, ``k_mim``); tests
       ``test_good_run_gives_expected_figures``, ``test_noise_gain_below_the_capacitor_ratio_fails``,
       ``test_high_mim_corner_lowers_the_capacitor_ratio``, ``test_missing_mim_capacitance_fails``,
       ``test_missing_noise_gain_fails``.
     - Covered.
   * - R16 the ph1 sample counted twice
     - ``test_ph2_part_is_one_sample``, ``test_held_hand_case``; the budget's one split
       (``test_design_meets_ph2_split_at_70c``, ``test_design_meets_held_split_at_70c``,
       ``test_design_meets_total_target_at_70c``).
     - Covered.
   * - R17 the stretch row out of reach
     - ``python -m budget.sizing`` prints the stretch gap; the README says the row is unmet.
     - Covered; the row stays printed and unmet.
   * - R18 chop unknown after power-up
     - ``rtl/sequencer.sv``: chop and every phase cleared at once by rst_n, init high, all from
       flops that rst_n clears; the sequencer bench counts unknown outputs from power-up at 0 ns
       with rst_n low and at each reset entry (row sequencer_unknowns); chop's clear at reset
       entry is left out of chop_inside_ph1e, which counts running and release.
     - Covered; the reset state differs from the architecture's (every phase low, init high:
       Maucap design failures, Choices that differ from the architecture).
   * - R19 the summing nodes leak away in a long reset
     - ``rtl/sequencer.sv``: init set at once by rst_n, falling one tick after ph1 and ph1e rise;
       the sequencer bench checks that tick inside pattern_errors (0 on the new RTL, 98 on the
       old); ``xschem/phases.sch``: S_A's gate on ph1e or init, S_B on its own driver output
       (sb, sbb) on ph1 or init, the drives and hold loads on ph1 and ph2 alone; ``drives`` at
       every corner (rows driver_skew, driver_current, sa_opens_first met, 14:34 to 15:00 UTC
       on ebd5de5 and 76fc598); ``readout_long_reset`` starts from the operating point with
       rst_n low, an unbounded reset (rows long_reset_hold, long_reset_cm_settles, every corner):
       A 0 mV from vcm at every corner; B, after the output init switches of R31, within 0.33
       to 4.55 mV of vcm and settled in 3 to 7 samples (``signoff sim`` of 2026-12-24 20:47 to
       20:49 UTC on commit d3d7007, 20-sample bench; base circuit at ss_hot: A 141 mV, B 183 mV,
       8 samples); ``readout_startup`` at a 1 us ramp settles in 7 to 8 samples (20:49 to 20:57
       UTC, same commit). Since 2026-12-25 both ``drives`` and ``readout_long_reset`` run the
       sequencer itself on the master clock, its fixture carrying init inverted so that the
       operating point is the reset state, in place of pulse sources on its timing: the same
       long-reset figures and settled samples at every corner, the drives' rows met (``signoff
       sim`` of 00:28 to 00:31 UTC; Maucap design failures, Reset and model).
     - Covered (rows long_reset_hold and long_reset_cm_settles met at every corner); settling
       takes 3 to 8 samples, not the 2 to 4 expected; S_B's gate closes 13 ps (tt) to 31 ps
       before S_A's at the start of ph1 (``drives`` prints sb_after_sa_close_ns, no row).
   * - R20 the model's noise check cannot catch a lost noise term
     - The model bench prints ``noise_var_dev_pct``, the idle record's variance (about each chop
       state's own mean) against ((C_TOT sigma_w)^2 + sigma_qh^2)/C_A^2, judged by the row
       model_noise (within 3 %, about 5.5 sigma of 65536 samples) at every corner: +1.02 to
       +1.07 % (runs of 14:30 to 15:00 UTC on 4a04884); with the model rebuilt by hand on the
       ss_hot parameters, the ph2 term dropped gives -29.8 %, sigma_w times sqrt 2 +31.6 %,
       divided by sqrt 2 -14.3 %; ``mdc_resolution_af`` (the resolution post's own mdc) is
       printed beside the model's.
     - Covered; the row's figure is not yet in the README's table (no whole sign-off since).
   * - R21 the model's offset taken inside the warm-up
     - The model bench's one readout staircase of 0, -0.5 and +0.5 pF gives the transistors' gain
       (levels 1 and 2) and the offset from level 0, samples 16 to 23 after release, with each
       chop state's half (``doc/model.md``); the injection run is gone; ``model/maucap_tb.sv``
       drives rst_n from its initial block.
     - Covered.
   * - R22 the OTA's gate nodes are long coupled routes
     - Not yet: the core is redrawn compact in the step after the trims (its own issue).
     - Not yet.
   * - R23 clock lines and chopper rows break the core's symmetry
     - Not yet: with the redrawn core (see R22).
     - Not yet.
   * - R24 nothing checks the common centroid
     - Not yet: the centroid check comes with the redrawn core's script (see R22).
     - Not yet.
   * - R25 the sign-off costs three times the plan
     - The levels of a gain or inl run follow each other with no idle chop period (inl's
       transient 338 to 210 us, each gain transient 114 to 98 us): ``make staircase`` at tt
       (2026-12-24 14:15 to 14:44 UTC, commit 7b837ae) gave every level of the one-transient
       staircase within 0.0005 % of its own separate run (the zero level 1.4125 against
       1.375 uV) and INL 0.000906 against 0.000909 %. Then (R30) a 16-sample warm-up, the
       clock's 5 ns edges, a 50 ns step ceiling in the readout decks, a 1 ns one in ``drives``
       and a 32-sample transient-noise record; each shown against the bench before it (Maucap
       design failures, Sign-off cost); ``make staircase`` again on a clone of 76a96ad
       (2026-12-24 22:02 to 22:18 UTC): the staircase's nine levels equal to the separate runs'
       to five digits, INL 0.000856 against 0.000894 %. Then (R30) the readout benches on the
       core's extraction with each set of parallel fingers as one instance (``make extraction``)
       and ngspice's trtol of 7 in the readout levels' deck. ``make test`` is timed by
       ``.ci/run`` (bash's ``time``); ``make staircase`` on 9310bb0 (2026-12-25 00:19 to 00:25
       UTC): the staircase's levels within 1 uV of the separate runs' and every level within
       0.0009 % of 76a96ad's. 126 core-minutes and 23.6 minutes in the ``.ci/run`` of
       47f4fe5 (2026-12-24 23:49 to 2026-12-25 00:13 UTC), against 292 and 55.2 in that of
       76a96ad; the README gives both from the run it names.
     - Met (150 core-minutes and 35 minutes) in the ``.ci/run`` of 5a71876 (2026-12-25 01:49 to
       02:13 UTC, 124 and 23.7) and of 3feb05a (02:29 to 02:54 UTC, 128 and 24.6); missed in that
       of c46dbeb: open in ``signoff/pending``, budget:cost, with its figures.
   * - R26 the resolution post's c_in figure
     - The post prints the figure as ``c_in_fit_pf``, the C_in that the closed form needs to give
       the ph2 loop's noise gain from the same .ac (about 0 at every corner, since the .noise
       source sits outside the OTA's input capacitance), not a capacitance; the model and
       transient-noise benches read it under that name; the mdc estimate misses no term by it.
     - Covered.
   * - R27 unequal parasitics turn the reference charge into offset
     - Not yet built. A trial outside the sign-off, the arrays of ``budget.trims`` in a
       hand-edited ctn netlist with the common code set by hand, took the offset with 0 and 5 pF
       from +-179.8 / +-136.9 / +-1.06 fF (ff_hot / ss_hot / tt, the review's figures again) to
       +-1.45 / +-1.22 / +-2.23 fF, and the mdc at ss_hot from 53.7 to 63 to 65 aF by the post
       (``signoff sim`` of 2026-12-25 00:26 and 01:10 to 01:17 UTC; Maucap noise budget, Trims).
     - Not yet: the trims, their search and rows are the next step.
   * - R27, the datasheet's part
     - Maucap datasheet, Operating conditions and Binding rows: the sensor at 2.00 pF at rest, and
       up to 180 fF of offset before trim with 0 and 5 pF (R27's trial above).
     - Stated.
   * - R28 the model misses the transistors' third harmonic
     - ``make model-sine`` at tt and ff_hot (``benches/model.py sine 512`` prints THD and H3 of
       both records). The source is the OTA's static transfer as the ph2 loop sees it: the model
       fitted it over +-0.75 V, where the OTA's compression set E3's sign wrong inside +-0.45 V,
       and its beta left out the core's input capacitance C_G, which B charges through C_CDS.
       The fit is now within the full scale's +-0.5 V and C_G comes from an .ac of the OTA deck
       (5e43fe2). Runs of 2026-12-25 01:20 to 01:39 UTC: model THD -101.49 against -100.80 dB
       (tt) and -90.35 against -89.39 dB (ff_hot), from -110.42 and -98.18 (00:24 to 00:43 on
       9310bb0). Settling, leakage, the input common mode, the switches' junction capacitance
       and injection were each run and ruled out; A's common-mode term and the reset's residue
       on C_CDS were measured (a quarter of H3 each at most) and offset each other, and are not
       in the model (``doc/model.md``, The third harmonic).
     - Met at tt and ff_hot, outside CI (about 20 minutes a corner).
   * - R29 trim units that do not follow their capacitors' corner
     - ``budget/trims.py`` reads the kit's ca and dw at its three capacitance corners and sizes
       every bit from 1 x 1 um unit cells for the unit's own corner (-25 / +31 %, against -12 /
       +12 % for a 20 um plate): C_R per side two 20.2 um plates and 9 bits, one step at most
       3.46 fF; C_A one 20.7 um plate and 7 bits, one step at most 0.35 %, off units on vcm
       (``tests/test_trims.py`` holds the review's plate and unit figures).
     - Sized, not built: with the trims (see R27).
   * - R30 the cost budget out of reach with the listed levers
     - A digital clock was tried twice on the power deck at tt (d_osc; the clock inside the
       Verilog wrapper): about 1.4 times less CPU, the level within the measures' print step
       (0.11 aF, first written as 0.11 fF), but Icarus's shim printed "time reversal" at clock
       edges (1 to 29 a run), so it is not used (Maucap design failures, Benches). Used: the
       16-sample warm-up, 5 ns clock edges and a 50 ns step ceiling (a gain run 446 to 284 s,
       an offset run 169 to 93 s, each level within 0.003 %, the offset within 0.00003 fF, at
       1.62 V, 70 C at tt, ss and ff; Sign-off cost); ``drives`` at a 1 ns ceiling (372 to
       58 s at tt, each figure within 1 %). Not done: a supply step inside one gain transient
       (it saves a warm-up only in the six runs at 27 C whose supply is not 1.8 V; the other
       runs' reference at 27 C needs its own transient), a leaner bias netlist (a product
       change). Then, in commit 47f4fe5: the readout benches simulate signoff's extraction of the
       core with each set of parallel fingers as one instance (m = mult = N, matched by signoff
       against the schematic in every run; a readout run's CPU about halved), the crossed-chop
       layout fault moved to ``signoff/core.toml``, whose loop bench still simulates signoff's own
       extraction and fails at -99.6 deg; and ``set xtrtol=7`` in the readout levels' deck, since
       XSPICE's devices set ngspice's trtol to 1 (17885 to 13610 time points on the power deck;
       inl's levels within 0.0009 %, the offset within 0.00002 fF at tt). Figures against the
       ``.ci/run`` of 76a96ad: gains within 0.001 %, drift within 0.0011 points, phase margins
       within 0.005 deg, the offset samples within 0.003 fF; transient_noise's ratio 1.154 to
       0.976, another draw of its seeded sources (Maucap design failures, Sign-off cost). A
       digital clock (d_source) was tried once more: again "time reversal" from the shim.
     - Met: 126 core-minutes and 23.6 minutes in the ``.ci/run`` of 47f4fe5, 124 and 23.7 in
       that of 5a71876, 128 and 24.6 in that of 3feb05a; missed in that of c46dbeb (see R25).
   * - R31 the outputs not held at vcm in reset at the slow corners
     - ``xschem/cmfb.sch``: the output init switches MS9 and MS10 are lvt NMOS, 2/0.15 (were
       0.42/0.15 regular), drawn in ``layout/core.tcl`` at the ends of the mirrored switch row;
       ``readout_long_reset`` prints the outputs' common mode, cmc and vbcm at the end of the
       reset beside B (rows long_reset_hold, long_reset_cm_settles, every corner: 0.33 to
       4.55 mV, 3 to 7 samples, see R19); loop, ph1loop and cmloop margins within 0.01 deg of
       before, headroom unchanged, the CM step at init's fall at most 1.2 mV more (runs of
       2026-12-24 19:59 to 20:46 UTC on 0f456f6 and b6a4a61, Maucap design failures, Reset and
       model); ``signoff run signoff/core.toml`` PASS on e07b404 (DRC, LVS, phase margin).
     - Covered; the failure note and the pending row's cause corrected (the row is met and gone).
   * - R32 the longest bench does not start first
     - signoff starts transient_noise, a project row's bench, in the last wave, whatever the
       order of the benches; its record is now 32 samples from sample 16 with the noise on from
       sample 12 (98 us): at tt 11 min beside other runs (0f456f6's record, 64 samples from
       sample 32 over 194 us: 23 min). Ratios at tt from one seeded record on commit 451c4d4:
       1.333 over its first 32 samples (the committed record), 0.975 over the next 32, 1.159
       over all 64; 0.884 from the old record on 0f456f6 (``signoff sim`` of 2026-12-24 20:24
       to 21:03 UTC), all inside the row's 0.667 to 1.5. A 32-sample record's spread is about
       13 % one sigma, so the two halves of one record differ by about 18 % one sigma; these
       differ by 37 %, about two sigma: that record read high by its draw. On the circuit with
       the lvt output init switches the same record read 1.154 (``.ci/run`` of 76a96ad, 10.4
       minutes), and on the merged extraction 0.976 (``.ci/run`` of 47f4fe5, 5.7 minutes, still
       the last wave; another draw, since fewer instances move ngspice's random stream). The whole
       ``make test`` took 23.6 minutes of wall time (at most 35).
     - Covered: within the wall-time budget with transient_noise in the last wave.
   * - Lesser: start-up branch current
     - ``startup`` prints ``istart_na`` (row bias_start_branch, every corner).
     - Covered.
   * - Lesser: ph1 settling with A held
     - ``budget.sizing`` budgets it on the A-held load; ``ph1loop`` prints ``tau_held_ns`` and
       ``settle_ntau`` at every corner.
     - Covered.
   * - Lesser: ``dc`` shadows SPICE's keyword
     - The readout decks' parameter is ``delta_c``.
     - Done.
   * - Lesser: absolute gain follows the MIM corner
     - Maucap datasheet, Binding rows: the gain at each corner from the inl bench's line, made by
       ``make datasheet`` from the sign-off run that it names, and the text below it.
     - Covered.
   * - Lesser: vex and vdd with no source impedance
     - ``benches/lib/readout_supplies.spice``: vdd through 10 ohm, vex through 50 ohm, the
       sequencer's outputs through 2 kohm; at tt, 1.8 V, 27 C the gain is 0.899386 mV/fF with
       them and 0.899496 mV/fF with 1 mohm (-0.012 %), gain bench decks run outside sign-off
       on 2026-12-23.
     - Covered.
