# Maucap design failures

Each failure met while building Maucap, with its cause and fix. Figures name the bench and
corner that printed them.

## Budget

- **The combined series took 25 s per point.** Cause: the truncation doubled up from a small
  start. Fix: the number of terms is set directly from the tail bounds after one cheap pass
  (0.1 to 1 s a point).
- **The combined series never converged** ("did not reach its tail bounds"). Cause: a stray
  factor of 4/pi^2 x 1.25 in the bound on the number of aliases. Fix: the bound corrected (the
  chopping harmonics' weights sum to at most 1).
- **The resolution post would not run under sign-off.** Cause: the configuration runs
  `python3`, which outside the project's venv has numpy but no scipy. Fix: the budget uses numpy
  only; a test guards it.
- **The budget's lambda of 2 was out of reach on this kit.** Cause: the kit's NMOS model has a
  channel-noise factor of about 2.1 (0.66 for the lvt pair), so the folded cascode's sinks add
  more than planned: the `ota` bench at tt gives 13.7 nV/rtHz at g_m = 0.55 mS, lambda = 4.5.
  The first resolution run at tt gave budget_ratio = 1.53 against the old table. Fix: the sizing
  table now carries the OTA's g_m (0.55 mS), lambda (4.5) and chop_in's R_on (161 ohm); the
  budget's total at 70 C is then 54.6 aF, over the architecture's 45 aF target (listed as an
  expected failure of the budget's tests) and under the specification's 60 aF.
- **The resolution post took S_no inside the sinks' 1/f.** Cause: its band (300 kHz to 1 MHz)
  assumed a 1/f corner of tens of kHz; the NMOS sinks' 1/f reaches 1 MHz (16.6 nV/rtHz at
  1 MHz against a 16.0 floor at 3 to 10 MHz, resolution bench at tt). Fix: the band is 1 to
  10 MHz, where the ph2 loop's input-referred density is flat.

## OTA, CMFB, choppers

- **OTA DC gain only 60 dB in the first cut.** Cause: the lvt pair at L = 0.5 um had a low output
  resistance (gds 21 uS at 31 uA) and the L = 2 sinks sat 28 mV from triode, both loading the
  folding node. Fix: pair at L = 1, sinks at L = 4, NMOS cascodes at L = 2, and an lvt cascode on
  the pair (gate at vss, well on the tail): 76.5 dB (`ota`, tt).
- **Noise 16.7 nV/rtHz at 2 MHz, 76 % of it from the sinks.** Cause: the kit's NMOS noise factor
  of about 2.1, and the sinks' 1/f reaching into the MHz band. Fix: pair current raised to 35 uA
  (g_m 0.55 mS), top sources cut to 10 uA, sinks at L = 4: 13.7 nV/rtHz at tt, 15.2 at ss_hot
  (`ota`), still over the 15 nV/rtHz block target at ss_hot.
- **Folding-node voltage trade.** At 0.29 V the DC gain was 75.0 dB but the gain at +-0.3 V per
  output 66 dB (secant); at 0.20 V the swing gain rose and the DC gain fell to 70 dB. Fix: 0.224 V;
  the incremental gain at +-0.3 V per output is still 67.6 dB at tt (`ota`), under 70 dB.
- **Chopper R_on 1.38 kohm at 0.65 V at ss_cold in the first size.** Cause: the regular
  pfet_01v8 has |Vth| near 1 V there and is off at 0.65 V. Fix: lvt transmission gates, NMOS
  8/0.15 and PMOS 24/0.35: 161 ohm at tt, 292 ohm at ss_cold.
- **The loop bench printed pm = -277 deg for a stable loop.** Cause: arg T at 10 Hz was +1.1 deg;
  mapped literally into (-360, 0] it moved the whole curve down by 360 deg. Fix: the branch is
  taken from the nearer of 0 deg (negative feedback) and -180 deg (positive feedback).
- **The CM-loop transient stopped with "timestep too small", and a 1 Tohm DC path moved the
  inputs by 0.22 V.** Cause: 1e15 H inductors stall a transient, and the junctions' gmin leaks
  through 1 Tohm. Fix: a 1 Gohm DC path in the CM loop's AC part (its pole at 30 Hz).

## Charge-transfer network and phase drivers

- **S_B and S_A too resistive at ss_cold.** Cause: the first cut had S_B at W = 4 um and S_A at
  2 um; at 0.65 V with 0.97 V of gate drive at 1.62 V, cold, the NMOS carries the switch and the
  lvt PMOS barely helps: 1.4 kohm and 3.3 kohm, which put S_B's pole in the ph1 loop near 16 MHz
  and gave A only 5 tau in ph1e. Fix: S_B 10/0.15 with nf = 2 (514 ohm at ss_cold), S_A 4/0.15
  (1.4 kohm).
- **S_A closed almost with S_B at the start of reset** (4 ps apart at ss_hot). Cause: ph1 and
  ph1e rise on the same tick through identical drivers. Fix: ph1e's output inverters 1/2 um,
  ph1's 0.5/1 um: 63 to 98 ps, with the true/complement skew under 0.3 ns (`drives`).
- **`meas ... find v(outp,outn)` fails in ngspice** ("no such vector"). Fix: two finds and a
  difference, in every readout deck.

## Bias

- **The start-up pull-up drew 0.45 to 0.73 uA once started, and at ss it held a false state.**
  Cause: three 0.42/8 PMOS in series with their gates at vss are strongly on, and the start-up
  device tied vbp to vbn, which MS4 could not overcome at ss. Fix: the pull-up's gates on vbn
  (strong while the core is off, 1 to 90 nA once started) and the start-up device from vbp to
  vss: starts at tt, ss and ff with 1 us and 1 ms ramps (bias exploration decks, then `startup`).
- **A 0.42/20 PMOS start-up device has no valid model bin at ss** (ngspice: "Pclm is not
  positive"). Fix: 0.42/8 devices in series.
- **vbp 32 mV higher than the OTA's replica and the output CM 58 mV low.** Cause: the replica at
  W = 1.6 um has a different threshold from the OTA's 4 um fingers (narrow-width effect), so the
  PMOS sources ran short of current and the SC CMFB, a unity level shifter, passed the difference
  on as CM error. Fix: 4/4.5 um replicas: vbp 0.527 V (0.523 V wanted), output CM 0.635 V
  (`resolution`, tt).
- **After a supply dip the bias restarts only through leakage, and the first valid samples after
  the release rule are wrong.** Case: the readout running, rst_n low, vdd to 0 V (or browned out
  far below its range) for tens of microseconds and back, rst_n released 10 us after vdd returns.
  Cause: nothing discharges vbn and vcn when vdd collapses, so part of their charge stays; the
  start-up detector (MS1A to MS1H against MS2, both gated by vbn) reads it as a running core and
  does not fire, and the gm core restarts only through leakage. The start-up benches begin with
  every node at 0 V and never meet this state. Seen at tt and ss_cold; at ff_hot the readout
  recovered within the warm-up. Found by runs outside the sign-off that are not in the
  repository, so no figure is given here. Fix: none in the circuit; the release rule is
  stated for a power-up from rest only, with none after a dip (Maucap datasheet, Start-up and
  reset).

## Resolution (the mdc row)

- **Attempt 1 (sign-off run of 2026-12-22 21:47 UTC): 64.4 aF at ss_hot, 64.2 aF at ff_hot**
  (59.0 at tt, 55.8 at ss_cold, 54.0 at ff_cold; limit 60 aF). Cause: the OTA's noise held when
  S_B opens, S_no times the ph1 unity loop's bandwidth (bw1 = 11.5 MHz at tt with A floating),
  with lambda = 4.5 from the kit's NMOS noise: held 52 aF of the 59 at tt. Fix (attempt 2): a
  hold load C_H of 7.3 pF (4 x 30 x 30 um MIM) switched onto each output in ph1 only, in ctn:
  bw1 = 5.4 MHz and mdc = 48.7 aF at tt, 51.7 at ss_hot, 53.2 at ff_hot (resolution bench, each
  corner run alone); the gain at ss_cold, 1.62 V, -20 C moved by less than 0.1 % and the INL at
  ss_hot is 0.005 %.
- **mdc read 64.6 aF at ss_cold** (once the post ran there: bw1 16.6 MHz against 5 to 7 MHz at
  the other corners). Cause: the hold load's NMOS switch, 4/0.15, came near cut-off at ss, -20 C,
  1.62 V; its R_on put a zero in the ph1 loop gain, so the response sat on a shelf near
  -3 dB from 3 to 17 MHz and C_H came off the output there. Fix: the NMOS 12/0.15: bw1 6.2 MHz,
  mdc 47.9 aF at ss_cold, 42.2 to 53.2 aF at the five corners (signoff sim resolution, each
  corner, 2026-12-23 14:10 UTC, on the change itself).

## Benches

- **The resolution bench's 1 Tohm DC paths let B drift 0.2 V from the output** (ota input CM
  0.86 V, output CM 0.53 V at tt). Cause: the switches' junction leakage through 1 Tohm. Fix:
  ideal 1e9 H inductors as the DC paths (a short at DC, over 6 Tohm from 1 kHz, noiseless; the
  architecture allows an ideal source behind a large inductor).
- **The first gain run read 0.45 mV/fF, half the gain.** Cause: ngspice's d_cosim runs its
  Icarus simulation once per process ("This VVP simulation has already run and can not be
  reused"): the deck's second transient (the +0.5 pF level) ran with a dead sequencer. Fix: one
  transient per ngspice process; gain and inl are command benches that run one process per level
  (0.899 mV/fF at tt, 1.62 V, 70 C afterwards; later the levels of a run shared one transient as a
  staircase, under Benches on the real blocks).
- **The transient-noise run stopped with "timestep too small".** Cause: the noise sources'
  breakpoints (every 5 ns, then 4.7 ns) fell exactly on the master clock's edges (125 ns period,
  1 ns edges). Fix: a noise period of 4.7131 ns, which no clock edge shares, and 100 ohm in series
  with each source.
- **The readout start-up bench's last measure found nothing** at exactly the stop time. Fix: the
  measure 20 ns before it.
- **d_cosim gave constant outputs.** Cause: it gives the first node of a vector to the most
  significant bit, so clk and rst_n were swapped. Fix: the wrapper's vectors are ordered for it
  and say so.
- **A digital clock into the sequencer printed "time reversal" errors and moved the offset.**
  Trial: the power deck at tt with the 8 MHz clock from XSPICE's d_osc into d_cosim in place of
  the analog pulse and its bridge took about 76 s of CPU against 160 s, but Icarus's shim printed
  "Error: time reversal (1.75e-06->1.747e-06)" three times in the first 2 us (ngspice rolled a
  rejected analog step back behind the time that the shim had already reached), the C1 = C2 level
  moved 1.3625 -> 1.4625 uV and vcm's dip 25.19 -> 26.75 mV (decks run by hand on 2026-12-24 at
  14:24 UTC, commit 7b837ae). The level's move was first written here as 0.11 fF; it is 0.11 aF
  (0.1 uV over 0.9 mV/fF), at the measures' print step. A second trial (power deck at tt,
  2026-12-24 19:50 UTC, commit 0f456f6) put the clock inside the Verilog wrapper: 102 s of CPU
  against 142 s, the level equal to the print step, one "time reversal" at 1.3125 us, and 29 of
  them with a 50 ns step ceiling, each at a clock edge. Not used: the shim cannot go back, and
  what it does with the phases after such a roll-back is not known here.
- **The sequencer bench counted every tick as unknown.** Cause: `$isunknown` on a concatenation
  of nets read back 1 in Icarus after an assignment in a monitor. Fix: a reduction xor compared
  with x.

## Corners on the real blocks (second step)

- **vcm fell 57 mV from ss_cold to ff_hot, and full scale sat on the NMOS cascodes' knee at the
  hot corners** (secant gain at +-0.3 V per output 62.3 dB at ff_hot, 67.8 dB at ss_hot on the
  real bias; NMOS cascode 44 mV into triode at ff_hot). Cause: vcm came from an NMOS diode, whose
  threshold moves with process. Fix: vcm from a current-mode (Banba) reference on the parasitic
  pnp with an NMOS diode servoed to it, raised to 0.75 V (the tail keeps 67 mV at ss_cold):
  vcm 0.7466 to 0.7545 V over process, supply and temperature, secant gain >= 74.4 dB.
- **The output CM sat 16 to 32 mV below vcm.** Cause: vbcm's replica lacked the OTA's lengths.
  Fix: a 1/20 replica of one OTA half from series stacks of the OTA's own fingers.
- **Stacked replicas carried less current than one finger** (a 5-stack of 7/4 carries 0.87 to
  0.92 of five fingers; vbcm 8 to 14 mV high). Fix: the replica sinks take 7.35 um fingers.
- **A narrow one-device replica put vbcm 90 mV off.** Cause: the narrow-width threshold shift at
  W = 1.75 um against the OTA's 7 um fingers. Fix: series stacks of the OTA's own fingers.
- **The Banba amplifier's offset spread vcm by 25 mV.** Cause: its output drove the mirror gate
  directly, swinging 0.23 to 0.67 V, and its offset reaches vr about 6.5 times. Fix: a diode load
  holds the first stage at its mirror's level (spread 4 to 8 mV).
- **The Banba reference rested near 0.2 V with its pnps off.** Cause: a balanced amplifier that
  asked only for its tail current is a stable state. Fix: its diode sized for about 1 uA legs,
  and a start-up tie until the reference is up.
- **Start-up relaxation oscillation (47 to 52 uA at ff).** Cause: each collapse of the reference
  fired the core's start-up kick too. Fix: separate detectors for the core and the reference.
- **vcm took 17.8 us to settle from a 1 us ramp at tt** (row bias_startup_fast, limit 11 us;
  every other bias voltage within 5.5 us). Cause: the servo's integrator in weak inversion slewed
  about 0.07 V/us through a 4 us RC, and the OTA's CM current in reset pulled vcm meanwhile. Fix:
  proportional-plus-integral compensation (500 kohm, 0.8 pF), its capacitor preset to vcn and the
  servo's tail off until the reference is up, and the class-AB output: 4.4 to 8.7 us (ss_cold
  worst).
- **The reference never started at ss_cold** (vr stuck at 0.35 V, vcm 0.699 V); the start-up
  figure looked fast because it settled to the wrong value. Cause: the start-up state's legs sat
  below MS5's threshold, so the start-up detector never cleared. Fix: a 0.3 uA kick into the
  amplifier's output while the detector is high, and a row on vcm's level.
- **At ff_cold vcm sat at 0.824 V.** Cause: the OTA pushed 4.2 uA into vcm in reset, more than its
  NMOS diode takes at 0.75 V. Fix: the class-AB follower's PMOS sinks it.
- **The reference rang for about 4 us after start.** Cause: 33 deg of loop margin at tt. Fix:
  300 kohm in series with its compensation capacitor (about 80 deg).
- **A strong start-up kick (0.42/4 NMOS on vg) sent vr to 1.75 V and the reference oscillated.**
  Fix: a diode-limited kick of about 0.3 uA; a 1/4 kick made ss_cold slower (10.1 us), 1/8 kept.
- **Tying the servo's integrator capacitor to vbn slowed vbn (3.6 to 6.3 us).** Fix: to vss, with
  a preset switch; an NMOS-only preset could not pass vcn (0.90 V) at ss_hot: a transmission gate.
- **The small-signal benches' operating point stopped converging at ss_cold** after the start-up
  rework (loop in chop state 1 with the kick switch at 0.42/0.5; ph1loop and headroom with it at
  0.42/4; loop, ph1loop and headroom at ss_cold_lowrc): gmin and source stepping failed, and
  ngspice's transient op then ran to the time-out or settled latched (the 1e15 H DC paths are
  open in it: the OTA's secant gain read 51 dB at ss_cold_lowrc from such a state). Cause: the
  kick switch MS9 was an NMOS with its gate on the start-up detector bx and its source on the
  reference amplifier's output ao: at 1.62 V it was a source follower from bx (pulled up by
  40 nA only) onto ao, closing a loop ao, vg, vr, bx, ao that the solver could not follow. Solver
  options, nodesets and removing the kick (the reference then stuck at ss_cold, vcm 0.894 V) were
  tried first. Fix: MS9 a PMOS 0.42/0.5 from MS8's drain to ao, gated by nbx: VSG = 0 once the
  reference is up. Every operating point of loop, ph1loop, headroom, cmloop and ota then
  converges at the five corners and the three crossings, and the bias moves by 5 uV or less.
  The benches had taken the transient op's end state silently; they now turn ngspice's transient
  op off (`optran 1 1 1 0 0 0`), so an operating point that is not a DC solution stops the run,
  and the command benches' runner refuses a log that notes one.
- **The vcm servo had 24 to 30 deg of margin under the reset load** (S_A and init put 20 to
  45 pF on vcm). Fix: a series RC in its compensation: about 59 deg at 45 pF.
- **Two pins of the bias schematic fell on one spot and shorted a net** (the core ran at
  12 uA). Fix: pins checked for coincident spots.
- **vcm was dragged to 0.15 V in reset, and the first sample after release had a CM error of
  -0.5 V** (readout_startup, tt; settled by sample 14). Cause: in reset `init` ties both outputs
  to vcm while cmc is held at vbcm, so the CM loop is open and the OTA's CM current imbalance
  flows into vcm, whose source (a 2 uA diode) gave way; S_A then charged both A nodes to that
  level, and vcm recovered through the same 2 uA. Fix: a class-AB follower drives vcm (tens of
  uA either way, 1 to 3 uA idle), servoed to the reference: vcm holds 0.7496 to 0.7530 V in the
  reset load at every corner (startup bench, row vcm_level).
- **vcm dipped 87 mV (tt) to 118 mV (ss_cold) at every ph1 start.** Cause: mass fell through its
  NMOS (tau 2 ns) before refd rose through its PMOS (7 to 12 ns) while S_A ties A to vcm. Fix:
  the mass-to-vss NMOS at 0.42/0.2 (tau 12 to 16 ns): refd now rises 6.4 to 7.2 ns before mass
  falls (drives, tt, ss_cold, ff_hot) and the kick is +25 mV at tt, -9 at ss_cold, +37 at ff_hot
  (drives bench, vcm_dip_mv).
- **The transient-noise deck found no ph2e edge** ("out of interval"). Cause: a file included
  with `.include` inside a command bench keeps `$ROOT` unexpanded, so d_cosim found no Verilog
  image and the sequencer never ran. Fix: the runner inlines every project file with `$ROOT`
  made absolute.
- **The inl bench stopped on an undefined name.** Cause: a local variable `worst` shadowed the
  function of the same name. Fix: renamed.

## Benches on the real blocks

- **The OTA's DC sweep took 143 s.** Cause: under sign-off's `ngbehavior=hsa` the open-loop
  `dc` sweep fell back to gmin stepping on 2651 of 3001 points. Fix: the inputs that give
  +-0.6 V out are found by regula falsi on `.op`, the incremental gain read from a 10 Hz `.ac`
  there: 2 s a run.
- **A search's vectors vanished.** Cause: a vector made with `let` after an analysis lives in
  that analysis's plot. Fix: `setplot const` before the loop's vectors.
- **cmloop's two ph1 cases gave the same figures.** Cause: `vector(3)` is 0, 1, 2, not zeros,
  so the A-floating case ran with S_A closed. Fix: `0*vector(3)`.
- **"no such plot named noise1".** Cause: plot numbers count up over all analyses. Fix:
  `setplot previous` after `noise`.
- **The loop bench's beta was 0.167, not 0.2.** Cause: C_in = 4 pF left out the core's own input
  capacitance (about 1 pF per side on the schematic, 1.1 to 1.4 pF drawn). Fix: C_in = 2.5 pF,
  and the bench prints the beta its loop sees (0.203 to 0.216).
- **The ota bench found no input for +-0.6 V out at ff_cold.** Cause: a 1 uV tolerance on the
  output sat below `.op`'s noise. Fix: 10 uV of output or 1 nV of input.
- **The headroom bench failed on the drawn core.** Cause: extraction renumbers devices. Fix: it
  runs on the core rebuilt from its leaf cells (the extraction adds capacitance only).
- **The CMFB's gain read 1.0 instead of about 0.17.** Cause: taken from the injection run, whose
  source drives cmc. Fix: a separate closed-loop run with a test current into one output.
- **Transients with 1e15 H DC paths stalled** ("timestep too small"; 1e6 to 1e7 H too at some
  corners). Fix: no transient in an AC bench; the CM error comes from the readout's transient.
- **The resolution post stopped at ss_cold and ss_hot** ("a noise gain of 9.23 is below
  C_x / C_A = 10.000", CI run of 2026-12-23 12:01 UTC on f9f014d). Cause: the high-capacitance
  corner makes the kit's MIM 12 % larger (C_A, C_R, C_CDS), while the post took their nominal
  values. Fix: the bench measures one C_A unit at the corner (c_a_pf) and the post scales the MIM
  capacitors by it (k_mim 1.123 at ss, 0.882 at ff).
- **inl timed out at four of five corners in CI** (same run). Cause: nine readout transients a
  corner on the extracted core, about 3.5 minutes each with every core busy: 32 minutes against
  the default 30. Fix: the gain and inl benches get time-outs of 60 and 90 minutes (and the
  transients were shortened afterwards: the next note).
- **CI did not finish within its 120 minutes** (the project's CI on b1df7d5, stopped during
  `signoff run signoff/maucap.toml`). Cause: about 190 readout transients of 82 us and more, one
  each a level, a mismatch sample or a corner, at about 3.7 minutes each on the extracted core
  with gear at reltol 1e-4 (219 s, 45,645 time points, with seven runs sharing the machine;
  2026-12-23 20:53 UTC on b1df7d5, outside sign-off). Fix: reltol 1e-3 in the readout's
  transients (gear, abstol 1e-13 and vntol 1e-7 kept): the -0.5 pF level moved 1 uV and its CM
  error 0.09 mV, in 138 s; and the levels of a gain or inl run share one transient as a
  staircase of C1 - C2 in the bench's sensor (a capacitor whose value follows a PWL source,
  i = C(t) dv/dt), each level set one whole chop period before its eight samples: the nine inl
  levels came out within 1 uV of nine separate runs at tt (472 s against 9 x 117 s, 2026-12-23
  21:14 UTC, outside sign-off; `make staircase` repeats it through sign-off). Tried and dropped:
  ngspice's device bypass (`bypass=1`), which moved the output by 0.6 V; and its KLU solver (20 us
  of a level in 44 s against 66 s, the output 0.06 uV apart, outside sign-off), which stopped 6 of
  the first 17 gain points of the `.ci/run` of 2026-12-23 22:29 UTC on 10a832d with "timestep too
  small" on node ph1 at t = 1.5 fs (every one of them ran without it in the `.ci/run` of 21:59 UTC
  on ac7e4b9, stopped after 24 of its 27 gain points).
- **The readout start-up bench timed out at ff_cold and ff_hot** (30 minutes, `.ci/run` of
  2026-12-23 22:49 UTC on a121d4d; the tt and ss corners took about 3 minutes). Cause: the
  staircase's behavioural sensor capacitor (an E source, a 1 F capacitor and a B source in
  ngspice) stalled the time step in the 20 us of reset at ff: 20 us took over 240 s, against 17 s
  with plain 2 pF capacitors (2026-12-24 00:15 UTC, outside sign-off). Fix: only the gain and inl
  staircases use the behavioural sensor; offset, power, the start-up and the transient-noise
  benches have plain capacitors, C1 = C2 = 2 pF, as before the staircase.
- **The readout's start-up from a 1 ms ramp timed out at 30 minutes** (`signoff sim
  signoff/maucap.toml readout_startup --corner tt --at tramp=1e-3`, 2026-12-23 21:22 UTC, reltol
  1e-3), and again after 2 hours outside CI. Cause: 1.1 ms of the whole readout with the master
  clock's edges all through the ramp, and the behavioural sensor of the note above (both runs had
  it). Fix: the row moved to `signoff/slow_ramp.toml`, run outside CI by `make slow-ramp` with a
  longer time-out; the 1 us ramp stays in CI at every corner. With plain sensor capacitors the
  run took 19 minutes (`make slow-ramp`, 2026-12-24 00:22 to 00:41 UTC, on the benches of commit
  7ef55a2, beside a CI run): 5 samples to settle.

## The drawn core

- **Magic's generators refused the sizes** ("Mcon width must be at least 0.17um"). Cause:
  `units microns` was set before the kit's draw procedures. Fix: `units internal` around each.
- **DRC m4.2:** metal-4 links 0.6 um apart left 0.2 um gaps. Fix: 0.8 um apart.
- **DRC capm.11:** MIM plates 1.0 um apart put a capacitor within 1.34 um of the next metal 3.
  Fix: 1.6 um between plates.
- **LVS: MIM terminals open.** Cause: no via3 under each capacitor's metal-4 stub. Fix: drawn.
- **LVS: ideal elements.** Cause: the OTA's estimated wire loads CW1 to CW6 were in its netlist.
  Fix: removed from the schematic once the extracted core carries its wiring.
- **The core's phase-margin row counted as on the schematic.** Cause: the bias block was listed
  as a cell without layout in the core's configuration. Fix: its netlist comes in with the models.
- **Port labels landed on via layers.** Fix: placed beside the vias.
- **LVS: outp, outn and vcm shorted** with MS9 and MS10 drawn as two fingers of 1/0.15. Cause:
  at L = 0.15 the kit's generator puts the gate contacts of a two-finger device alternately on top
  and at the bottom, and the bottom one met the source/drain stubs. Fix: one finger, 2/0.15.
- **The first floorplan took 13,739 um^2** (choppers in side columns). Fix: choppers beside the
  cascodes: 9,183 um^2.
- **The crossed-chopper fault no longer reached any bench.** Cause: it patched spice/core.spice,
  which the extracted core replaces. Fix: the fault patches the layout script instead.

## OTA (third step)

- **DC gain 74.3 dB at ff_cold (75 dB asked).** Cause: the bias's triode device under the NMOS
  cascode replica (0.45/8) set vcn so low that the OTA's sinks sat at their saturation knee at
  ff, -20 C: the output side's margin was 59 mV, and an ideal +30 mV on vcn in a side run gave
  78.0 dB there and 25 mV more margin at every corner. Fix: 0.45/10: DC gain 77.97 to 81.15 dB,
  output-side margin 83 to 126 mV, noise at ss_hot 16.01 to 16.12 nV/rtHz (`signoff sim
  signoff/maucap.toml headroom startup cmloop ph1loop loop ota drives`, five corners, 2026-12-24
  04:45 UTC, every other row of those benches met).

## Sequencer (third step)

- **Outputs unknown after power-up (unknown_ticks = 3 with the monitors armed at the third edge,
  5 with them counting from 0 ns).** Cause: the reset configuration (ph1, ph1e and init high two
  ticks after rst_n fell) came from a chain of flops with no reset, x until two clock edges had
  passed, and chop cleared one tick after that. In Icarus's four-valued logic no output can both
  be known from the instant rst_n falls at power-up and change later while rst_n stays low: the
  only known signals then are rst_n and the flops it clears, and those hold still while it is
  low. Fix: in reset every phase is low and chop is low, both at once from rst_n, and init is high
  (the CMFB's outputs and control node held at vcm and vbcm); the first sample's ph1 starts two
  edges after release, as before. unknown_ticks = 0 (sequencer bench, `signoff sim
  signoff/maucap.toml sequencer` on commit 6000de9, 2026-12-24 02:42 UTC).
- **The overlap fault no longer applied.** Cause: it patched the reset chain that is gone. Fix:
  a new patch raises ph1 and ph1e at once in reset and stops forcing ph2 low, the mistake of a
  reset with no gap; the bench, run in Icarus on a patched copy, counts 54 overlapping ticks with it.

## The sequencer's flow

- **check_setup was not clean: rst_n had no input delay.** Cause: the asynchronous reset had only
  its set_max_delay. Fix: an input delay of 0 on clk gives it a start; the max delay of 10 ns
  bounds it, with hold false.
- **rst_n's max delay reached the outputs.** Cause: rst_n clears the release flops, whose Q feeds
  ph2, ph2e, valid and the ph1 muxes, so the 10 ns bound met the outputs' 115 ns output delay and
  left a negative requirement. Fix: rst_n to the outputs is a false path (the forced fall of the
  phases is asynchronous; the sequencer's bench checks it); rst_n to the flops' clears keeps its
  bound.
- **The flow bench stopped on Netgen's report.** Cause: its JSON lists each device class's pins in
  entries with no name, nets or devices. Fix: those entries are checked for their pins alone.
- **The flow's make lvs fails as installed.** Cause: KLayout stops reading the platform's
  sky130hd.cdl at conb_1's resistor line `rI12 VGND LO short` ("Can't find a value for a R, C or L
  device"; `make lvs` of 2026-12-24 02:55 UTC on 0b9816e).
  Fix: Magic extracts 6_final.gds and Netgen compares it with the final netlist written with its
  supply pins (row flow_lvs).

## The model

- **vvp stopped with a segmentation fault at the model's first sample** (Icarus 13). Cause: a call
  of an automatic function (the normal draw) as an operand of `?:` inside a real expression.
  Fix: each draw is made in an `if` statement of its own.
- **The capacitor run of the model bench stopped on "indexing a scalar".** Cause: an `.ac` of one
  point leaves scalars, which ngspice will not index. Fix: `mean()` over the vector.
- **The injection run wrote a file named `vh` and gave the chop pin's voltage as its state.**
  Cause: `>` in a control line is ngspice's output redirection (`let state = vch > vh`). Fix:
  `gt`.
- **The OTA curve lost a point at ff_hot** ("printed no ota_vod_23", signoff sim of 2026-12-24
  02:54 UTC). Cause: ngspice's "Starting dynamic gmin stepping" note on the standard error landed
  inside a line of the standard output, both in one log. Fix: the 25 points go to a file of
  their own (`echo ... >> model_ota_points.txt`).
- **A model without the C_R term would miss the transistors' gain by -2.3 % at ss_cold and
  +2.5 % at ff_hot** (0.06 % with it; `doc/model.md`, The C_R term). Cause: the MIM corners move
  C_R by about 12 % against the sensor's fixed 2 pF; the common charge (C_S - C_R) vex moves the
  summing nodes' common mode in ph2, and C1 - C2 sees that step. Fix: the model carries
  dV_A = (C_S - C_R) vex / C_sigma from the corner's C_R, from its first cut.

- **On a moving sensor the model's samples lagged the readout's by about 0.9 us** (a one-cycle
  sine of 512 samples, `make model-sine` of 2026-12-24 03:20 UTC on f3de2e8: 1573 uV rms between
  the records, amplitudes within 0.005 %). Cause: the readout's output is the sensor's charge in
  ph2 less its charge when S_A opens (A at vcm, mass at vss), so its sample leans towards S_A's
  opening; the model took C1 - C2 at the fall of ph2e only. Fix: the model takes C1 - C2 at the
  fall of ph1e too and weights it by VCM (A's level, from the resolution deck's .op): 152 uV rms,
  a lead of about 86 ns (run of 03:57 UTC on 8081f45).

## Reset and model (fourth step)

- **A long reset let the summing nodes leak away.** With every switch open in reset, A and B
  drifted towards vss (at ss_hot, from the operating point with rst_n low: A 141 mV, B 183 mV
  from vcm, 8 samples to settle after release). Fix: S_A and S_B closed while init is high (S_A
  on ph1e or init, S_B on its own driver output on ph1 or init) and init falling one tick after
  ph1 and ph1e rise; A now ends at vcm at every corner. Still open: B ends 46 mV (ss_hot) and
  80 mV (ss_cold) from vcm, because the CMFB's switches are all open in reset and its control
  node drifts on leakage (0.711 V at ss_cold); the CMFB's capacitors held on init is the next
  fix (row long_reset_hold, `signoff/pending`).
- **After the reset hold, B still ended an unbounded reset 80.0 mV from vcm at ss_cold and
  46.1 mV at ss_hot.** Cause: not leakage on cmc, as read above: MS11 holds cmc at vbcm through
  the reset (0.711 V at ss_cold, printed by the long-reset bench as reset_cmc_v), which opens the
  CM loop, and with cmc at vbcm the output stage gives 1.1 uA per output at ss_cold (-0.8 uA
  ss_hot, 0.5 uA tt, 2.0 uA ff_cold, -0.5 uA ff_hot) that only the init switches MS9 and MS10 can
  take; as regular 0.42/0.15 NMOS, 0.87 V on the gate and 0.75 V of source-bulk bias, they were
  barely on at ss, so the outputs and B sat where the replica bias left them (output CM 80.0 mV
  above vcm at ss_cold, 46.1 mV below at ss_hot). Fix: MS9 and MS10 as lvt NMOS, 2/0.15 (36 mV at
  ss_cold on the schematic with lvt at 0.42 um, 4.1 mV at 2 um): B within 4.55 mV of vcm at
  ss_cold, 1.95 ss_hot, 0.52 tt, 0.93 ff_cold, 0.33 ff_hot (limit 20 mV), the common mode settled
  after 3 to 7 samples (readout_long_reset bench, `signoff sim` of 2026-12-24 20:30 to 20:32 UTC
  on commit b6a4a61). Their load moves no phase margin by more than 0.01 deg (loop, ph1loop,
  cmloop, every corner; `signoff sim` of 2026-12-24 19:59 to 20:40 UTC on 0f456f6 and b6a4a61)
  and no headroom figure; at init's fall they move the output CM by at most 1.2 mV more than the
  old switches 10 ns after the edge, and the difference by under 2 uV (decks written by hand on
  those runs' netlists, run 2026-12-24 20:42 to 20:45 UTC, not kept).
  The start-up from a 1 us ramp now settles in 8 samples at ss_cold (6 before; first sample
  -69.2 mV against -25.7 mV) and 7 at ff_hot (7), row readout_cm_settles (`signoff sim` of
  2026-12-24 20:34 to 20:37 UTC on commit b6a4a61).
- **The co-simulated sequencer starts all low at the operating point,** where ngspice's d_cosim
  gives every output 0, not the reset state (init high). The long-reset and drives benches
  therefore stood pulse sources on the sequencer bench's timing in for the sequencer, through
  2 kohm: ideal sources in place of a block, in benches that print rows. Fix: the bench's
  Verilog wrapper (`benches/lib/sequencer_cosim.sv`) hands init out both ways up, and a second
  fixture (`benches/lib/readout_tb_reset.spice`) bridges the inverted one back, so that its
  operating point is the reset state; both benches now run the sequencer on the master clock
  (`set xtrtol=7` in drives, its truncation tolerance before the sequencer joined). The other
  readout decks keep the fixture whose operating point has init low: with the reset state as
  their operating point the gain and inl staircases ran about four times slower (a gain
  transient at 1.62 V, 70 C past 200 s of CPU against 54 s; the first 12 us alone, hand-run
  copies of the deck, slow against 9.5 s), a cost that the plain capacitors of the long-reset
  deck do not show. Before and after (`signoff sim` of 2026-12-25 00:28 to 00:48 UTC, against the
  `.ci/run` of 47f4fe5): long_reset_hold, its reset figures and the settled samples equal at
  every corner; the output CM error after release moves by up to 3.7 mV (ss_hot, sample 19:
  3.23 -> -0.46 mV), the sequencer's phases being a little later than the table's; drives: the
  time constants within 0.1 %, refd_first 2.374 -> 2.367 ns (ff_cold), driver_skew 0.21 -> 0.20
  ns, driver_current 1.021 -> 0.958 uA (ff_hot), sa_opens_first 125.0 ns, the gates' dip at
  init's fall 0.5 to 1.4 -> 2.9 to 3.6 mV (1 ns bridge edges against the table's 2 ns); power,
  gain at 1.62 V, 70 C and the model bench at tt equal to the print step.
- **A fixture included from a fixture lost its $ROOT in the command benches.** ngspice reads a
  nested `.include $ROOT/...` literally, and `benches/spicerun.py` made $ROOT absolute in the
  top file only: Icarus printed "$root/build/rtl/sequencer_cosim.vvp: Unable to open input
  file", the sequencer's outputs stayed at 0, so no phase moved, and the gain run was stopped
  after 3 minutes of CPU (`signoff sim` of 2026-12-25 00:45 UTC). Fix: `source()` writes the
  project files that a file includes in its place; the signed-off decks were not touched by it,
  since signoff writes nested includes into the deck itself.
- **The model's noise check let a lost term pass.** Cause: it failed only at 25 % from the
  estimate. Fix: the idle record's variance against the model's own noise terms within 3 %
  (row model_noise); a lost ph2 term gives -29.8 %.
- **The model's offset came from inside the warm-up** (samples 8 to 15). Fix: from the zero
  level of the model bench's own readout staircase, samples 32 to 39 (16 to 23 since the warm-up
  is 16 samples).

## Sign-off cost (fourth step)

- **The readout's transients spent their steps on the master clock's edges.** The power deck at
  tt took 142 s of CPU with 32003 time points over 82 us, about 39 a tick; a 50 ns step ceiling
  (from 10 ns) alone saved 5 %, trapezoidal integration 16 % but moved the chop-state halves
  (level_a 2.0 -> -4.7 uV), output edges of 5 ns from the sequencer's bridge nothing. Cause: the
  analog clock's 1 ns edges, four breakpoints a tick, after each of which ngspice restarts its
  step at a tenth of the edge. Fix: 5 ns clock edges (an 8 MHz clock buffer's edge; the bridge's
  threshold moves 2 ns later, uniformly) and a 50 ns ceiling: 106 to 117 s of CPU, the level
  equal to the measures' print step (decks run by hand on 2026-12-24, 19:55 to 20:35 UTC, on
  commit 0f456f6 with other runs beside them).
- **The drives bench took 4 to 6 minutes a corner** at a 0.1 ns step ceiling (ngspice's default
  for `.tran 0.1n 11u`). Fix: a 1 ns ceiling; the steps follow the edges: at tt 372 s -> 58 s,
  tau_mass 13.068 -> 13.055 ns, tau_refd 8.3615 -> 8.3541 ns, refd_lead_ph1 5.683 -> 5.684 ns,
  xskew 0.107 ns and sa_before_sb 125 ns unchanged (`signoff sim` of 2026-12-24 20:19 to 20:25 UTC,
  commits 0f456f6 and 451c4d4's benches).
- **The warm-up was twice what the readout needs.** The 32-sample warm-up was 66 to 79 % of
  every readout run, while the output common mode settles in 6 to 7 samples after release at
  every corner since the reset hold. Fix: 16 samples (`WARMUP` in the sequencer, its bench's
  valid check, every readout bench's window, the start-up rows at most 15 samples, the
  datasheet). Before and after (`signoff sim` of 2026-12-24 20:13 to 20:30 UTC, on 0f456f6 and
  on 451c4d4, which also has the clock's 5 ns edges): gain at 1.62 V, 70 C 0.89963 -> 0.89964
  (tt), 0.81909 -> 0.81910 (ss), 0.99459 -> 0.99459 mV/fF (ff), each level within 0.003 %, the
  references equal to five digits, drift within 0.0006 points; inl's nine levels equal to five
  digits, INL 0.00087 -> 0.00093 % (the measures' print step); offset at tt without mismatch
  0.00096 -> 0.00093 fF; a gain run 446 -> 284 s, an offset run 169 -> 93 s.
- **The extracted core doubles the cost of a readout time point.** The power deck at tt took
  110.5 s of CPU on the core's extraction and 51.5 s on its schematic (`signoff sim` of 2026-12-24
  22:20 UTC on a clone of 76a96ad, two runs side by side). Cause: Magic gives every finger its own
  transistor, 193 instances for the schematic's 43 devices, and ngspice pays each in every time
  point. Fix (commit 47f4fe5): `make extraction` takes signoff's own extraction of the drawn core
  (`signoff extract`, whose match with the schematic must pass) and writes each set of parallel
  fingers (same model, w, l, gate, bulk and drain/source pair) as one instance with m = mult = N
  (`layout/merge_fingers.py`; the kit's mismatch terms divide by sqrt(l w mult), as N fingers'
  own draws do); `signoff/maucap.toml` gives it as the core's `extracted`, which signoff matches
  against the schematic and Magic's capacitance again in every run. A first trial was not used
  because a netlist that does not match stops every bench: the crossed-chop layout fault would
  have stopped at that match ("is not an extraction of this cell") instead of failing the phase
  margin in the loop bench. That fault now stands in `signoff/core.toml`, whose benches simulate
  signoff's own extraction, written even where LVS fails, and is caught there by the phase margin
  (-99.6 deg at ss_hot, `signoff run signoff/core.toml` of 2026-12-24 23:42 UTC). Before and
  after, at tt on f0f89b1's circuit (`signoff sim` of 2026-12-24 23:26 to 23:48 UTC): the power
  deck 93 -> 51 s of CPU, power 177.722 uW and cm_err 4.1045 mV equal, the level 0.8375 -> 0.85
  uV (0.00001 fF); inl's nine levels and gain equal to six digits, INL 0.000856 -> 0.000859 %;
  the model bench 4.1 -> 2.2 minutes with all nineteen of its figures within 0.003 %. In the
  `.ci/run` of 47f4fe5 (this change and the next) against that of 76a96ad, every figure of
  every run: gains and levels within 0.001 %, gain drift within 0.0011 points, INL within
  0.00008 points, output CM error within 0.19 mV, vcm's first-tick excursion within 0.75 mV,
  phase margins within 0.005 deg, the drives' time constants within 0.09 %; the offset's 30
  mismatch samples within 0.003 fF (their draws are the other blocks'; the core's, now one per
  merged instance, are chopped away). transient_noise's ratio moved 1.154 -> 0.976 (tn_af 46.8
  -> 39.6 aF against the same 40.6 aF estimate): the kit's mismatch expressions draw from
  ngspice's random generator at parse time even with mismatch off (the draw times zero), so
  fewer instances move the stream from which the bench's seeded trrandom sources then draw; a
  deck of one or three such instances before one trrandom source gives first values 0.904 and
  -0.421 (run by hand, 2026-12-25 00:16 UTC). The ratio is another draw of the same record,
  inside the row's 0.667 to 1.5. `make test`: 292 -> 126 core-minutes, 55.2 -> 23.6 minutes.
- **The readout's transients ran at a seventh of ngspice's truncation-error tolerance.** Cause:
  with XSPICE 'A' devices in a deck (the sequencer's d_cosim and its bridges) ngspice sets trtol
  to 1 ("Reducing trtol to 1 for xspice 'A' devices"), against its own default of 7, and an
  `.option trtol` does not change it. Fix: `set xtrtol=7` in the readout levels' deck
  (`benches/lib/readout_level.spice`: gain, inl, offset, power, the model's staircase). Before
  and after, at tt on the merged extraction (`signoff sim` of 2026-12-24 23:45 to 23:48 UTC, four
  runs side by side): inl's nine levels within 0.0009 % (at most 0.01 % allowed), gain
  0.899868 -> 0.899873 mV/fF, the zero level 0.85 -> 0.8875 uV; the offset without mismatch
  0.00094 -> 0.00093 fF (at most 0.05 fF of change allowed); cm_error 4.155 -> 4.043 mV and
  vcm_kick 25.156 -> 25.121 mV; the power deck's time points 17885 -> 13610 and its CPU
  60.9 -> 46.5 s. Left at trtol 1: transient_noise, whose ratio is one seeded draw's and was
  not run again, and the start-up and long-reset decks.
- **Tried for the cost and not used** (power deck at tt on the merged extraction, ngspice runs
  by hand on signoff's deck of 2026-12-24 23:38 UTC, four side by side): the master clock as a
  digital source (d_source) into the sequencer: 11527 time points against 17885 and 46.8 s
  against 60.9 s, but 17 "time reversal" errors from the Icarus shim, as before (XSPICE backs a
  step out after Icarus has run past it); a smooth clock (tanh of a sine through 50 ohm and
  1 pF): slower, stopped after 4 minutes; ngspice's default abstol and vntol: 17884 time points,
  no faster; KLU, on the deck before the merge (23:26 UTC): 79 s against 89 s with the same
  figures, but it stopped gain runs with "timestep too small" in an earlier CI run (above); the
  unused `valid` output left digital: 13570 time points against 13610.
  Not tried: a supply step inside the six gain runs at 27 C whose supply is not 1.8 V; each
  such run would simulate about 114 us against 132 us, about 2 % of the gain bench.
- **transient_noise, listed first, still started last.** Cause: signoff queues runs in the order
  of the rows that need them, the specification's first, and transient_noise is a project row;
  the order of the benches in the file does not count. Fix: a shorter record at the same time
  step: 32 samples from sample 16, the noise on from sample 12 (98 us, 11 minutes at tt beside
  other runs, against 194 us and 23 minutes). Its ratio from one seeded record (`signoff sim` of
  2026-12-24 20:42 to 21:03 UTC, commit 451c4d4's benches with 64 samples read): 1.333 over the
  first 32 samples, 0.975 over the next 32, 1.159 over all 64; 0.884 from the old record on
  0f456f6. A 32-sample record's spread is about 13 % one sigma; that record read high by its
  draw, inside the row's 0.667 to 1.5. On the circuit with the lvt output init switches, in the
  `.ci/run` of 76a96ad, the same record read 1.154 in 10.4 minutes.

## Choices that differ from the architecture

- **vcm is 0.75 V, not 0.65 V.** The second step raised it as far as the tail's margin at
  ss_cold allows (67 mV against the 50 mV asked), which gives the NMOS cascodes room at +-0.3 V
  per output at the hot corners; it is held flat by a current-mode reference, not a fraction of
  vdd.
- **The core has a cmc port.** The CMFB's control node is brought out so that the small-signal
  benches can give it a DC path behind an inductor; nothing connects to it in the readout.

- **ctn has no ap/an ports.** The architecture lists senp/senn and ap/an for ctn; they are one
  node (the sensor's sense electrode lands on the summing node A), so ctn's ports are senp and
  senn, and the readout's senp/senn are A.
- **The reset state is every phase low with init high, not ph1 and ph1e high.** Held in reset,
  ph1 and ph1e would have to rise a tick after rst_n falls (the gap from a forced fall of ph2),
  and at power-up that rise depends on flops that nothing has set yet: the sequencer's reset test
  counts their unknown ticks. In reset init holds the CMFB and, since the fourth step, closes
  S_A and S_B through the phase drivers (the architecture's reset hold); the drives are open.
  The readout's start-up from a 1 us ramp settles its common mode in 7 to 8 samples at every
  corner, inside the 16-sample warm-up (row readout_cm_settles, `.ci/run` of 2026-12-24 21:04 to
  22:00 UTC on 76a96ad; 6 to 7 samples with the regular NMOS output init switches, `signoff sim`
  of 2026-12-24 15:04 to 15:13 UTC on commit 76fc598; 2 to 14 samples before the hold, `.ci/run`
  of 2026-12-24 04:50 to 06:32 UTC on commit 80ca2e1).
- **ph2 counts one sample, not two.** The paper's CDS form counts two samples of the ph2 loop;
  in Maucap the other sample is the one held when S_B opens, which the held-noise term counts
  with the ph1 loop's own bandwidth (R2: the OTA's ph1 noise is counted once). So the ph2 part
  is half the corrected combined variance.

## The model's third harmonic

- **The model's third harmonic sat 9 to 13 dB under the transistors'** (one-cycle +-0.45 pF
  sine, `signoff sim signoff/model_sine.toml` of 2026-12-25 00:24 to 00:43 UTC on 9310bb0: H3
  -111.4 against -102.2 dB at tt, -102.6 against -89.6 dB at ff_hot). Cause: the OTA's
  fifth-order fit over the whole sweep (+-0.75 V) followed its steep compression towards +-0.7 V
  and bent the wrong way inside the readout's +-0.45 V: E3 -9.9e-6 (tt) and -7.7e-5 (ff_hot)
  where the points within +-0.5 V give +1.2e-5 and +2.3e-5. And the model's beta left out the
  core's input capacitance (1.26 pF at tt, 1.45 pF at ff_hot), which B charges through C_CDS
  as the OTA's input moves: a fifth more of the OTA's error at the output. C_IN, the noise
  fit, reads about 0 because the resolution deck's source sits ahead of the chopper and the
  gates. Fix: the fit within the full scale's +-0.5 V and C_G from an .ac of the OTA deck at
  10 Hz (5e43fe2): H3 -101.5 (tt) and -90.4 dB (ff_hot), THD within 0.7 and 1.0 dB of the
  transistors' (runs of 01:20 to 01:39 UTC).
- **A's common-mode term moved the model's H3 away at tt** (model rebuilt by hand on the 00:24
  runs' parameters, 01:09 UTC: gap -5.6 dB at tt, -0.6 dB at ff_hot with the fit within
  +-0.5 V; -3.4 and +1.0 dB with C_G too). Cause: A's common mode in ph2, less its level at
  S_A's opening, follows v^2 (K = -5.0e-5 at tt, +1.3e-4 V/V^2 at ff_hot) and C1 - C2 sees it,
  but the reset's residue on C_CDS between S_A's and S_B's openings, which the model does not
  carry, offsets it at tt. Fix: neither term is in the model; together they are -0.2 (tt) and
  -1.1 (ff_hot) of the output's cubic -2.1 and -6.8 (1e-4 V^-2), and with both the model's gap
  is -0.15 and +0.18 dB (budget in `doc/model.md`, The third harmonic).
- **Half the clock left the third harmonic in place, yet part of it is settling.** The readout
  at a 250 ns tick read H3 within 0.4 (tt) and 0.7 dB (ff_hot) of the 125 ns tick's, which
  first read as "no settling term"; the probes showed A's common-mode term K moving from -5.0e-5
  to +4.4e-5 V/V^2 at tt with the clock, offset by the reset's residue. Fix: the budget of the
  output's cubic from A's charge, term by term, before a term is ruled in or out.
