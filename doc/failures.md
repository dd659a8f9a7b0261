# Maucap design failures

Each failure met while building the first cut, with its cause and fix. Figures name the bench
and corner that printed them.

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

## Resolution (the mdc row)

- **Attempt 1 (sign-off run of 2026-12-22 21:47 UTC): 64.4 aF at ss_hot, 64.2 aF at ff_hot**
  (59.0 at tt, 55.8 at ss_cold, 54.0 at ff_cold; limit 60 aF). Cause: the OTA's noise held when
  S_B opens, S_no times the ph1 unity loop's bandwidth (bw1 = 11.5 MHz at tt with A floating),
  with lambda = 4.5 from the kit's NMOS noise: held 52 aF of the 59 at tt. Fix (attempt 2): a
  hold load C_H of 7.3 pF (4 x 30 x 30 um MIM) switched onto each output in ph1 only, in ctn:
  bw1 = 5.4 MHz and mdc = 48.7 aF at tt, 51.7 at ss_hot, 53.2 at ff_hot (resolution bench, each
  corner run alone); the gain at ss_cold, 1.62 V, -20 C moved by less than 0.1 % and the INL at
  ss_hot is 0.005 %.

## Benches

- **The resolution bench's 1 Tohm DC paths let B drift 0.2 V from the output** (ota input CM
  0.86 V, output CM 0.53 V at tt). Cause: the switches' junction leakage through 1 Tohm. Fix:
  ideal 1e9 H inductors as the DC paths (a short at DC, over 6 Tohm from 1 kHz, noiseless; the
  architecture allows an ideal source behind a large inductor).
- **The first gain run read 0.45 mV/fF, half the gain.** Cause: ngspice's d_cosim runs its
  Icarus simulation once per process ("This VVP simulation has already run and can not be
  reused"): the deck's second transient (the +0.5 pF level) ran with a dead sequencer. Fix: one
  transient per ngspice process; gain and inl are command benches that run one process per level
  (0.899 mV/fF at tt, 1.62 V, 70 C afterwards).
- **The transient-noise run stopped with "timestep too small".** Cause: the noise sources'
  breakpoints (every 5 ns, then 4.7 ns) fell exactly on the master clock's edges (125 ns period,
  1 ns edges). Fix: a noise period of 4.7131 ns, which no clock edge shares, and 100 ohm in series
  with each source.
- **The readout start-up bench's last measure found nothing** at exactly the stop time. Fix: the
  measure 20 ns before it.
- **d_cosim gave constant outputs.** Cause: it gives the first node of a vector to the most
  significant bit, so clk and rst_n were swapped. Fix: the wrapper's vectors are ordered for it
  and say so.
- **The sequencer bench counted every tick as unknown.** Cause: `$isunknown` on a concatenation
  of nets read back 1 in Icarus after an assignment in a monitor. Fix: a reduction xor compared
  with x.

## Choices that differ from the architecture

- **ctn has no ap/an ports.** The architecture lists senp/senn and ap/an for ctn; they are one
  node (the sensor's sense electrode lands on the summing node A), so ctn's ports are senp and
  senn, and the readout's senp/senn are A.
- **ph2 counts one sample, not two.** The paper's CDS form counts two samples of the ph2 loop;
  in Maucap the other sample is the one held when S_B opens, which the held-noise term counts
  with the ph1 loop's own bandwidth (R2: the OTA's ph1 noise is counted once). So the ph2 part
  is half the corrected combined variance.
