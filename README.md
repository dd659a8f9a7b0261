# Maucap

Maucap is a capacitance-to-voltage front end for the differential MEMS accelerometer of a
wearable patient monitor, on SKY130 with 1.8 V devices (supply 1.62 to 1.98 V, -20 to 70 C). It
is a fully differential switched-capacitor charge amplifier with chopper-stabilized correlated
double sampling: 500 kHz sampling, 62.5 kHz chopping with chop edges only in reset, 0.9 mV/fF of
C1 - C2, and a target of 60 aF rms in 1 kHz with 5 pF of parasitics per side.

This is the third step: the blocks run on the real bias and CMFB at every corner, the core
(chop_in, ota, chop_out, cmfb) is drawn in Magic Tcl and its extraction is simulated in every
bench that instantiates it, a real-number SystemVerilog model (`model/maucap.sv`) carries gain,
static nonlinearity, offset and noise from block simulations at each corner, the sequencer is
checked in Icarus (reset test and the model driven by it) and placed and routed by the stock
OpenROAD flow, and `doc/datasheet.md` is the datasheet. The fourth step holds S_A and S_B
closed through a reset (the phase drivers close them while init is high) and the outputs at vcm
(the CMFB's output init switches as lvt NMOS; bench `readout_long_reset` starts from an
unbounded reset), gives the model bench a noise row (model_noise) and its offset from its own
readout staircase, shortens the warm-up after release to 16 samples, and brought the sign-off
within its cost budget (128 core-minutes and 24.6 minutes of `make test` in the `.ci/run` of
3feb05a; the last run's cost is under Sign-off cost below). Of the fifth step, the
model now carries the OTA's third harmonic as the ph2 loop sees it (its THD within 1 dB of the
transistors' at tt and ff_hot, `make model-sine`; `doc/model.md`), and the trims are sized but
not built (below).
What is still missed is listed in `signoff/pending`. The results below are from the `.ci/run` that the results section names.

## Block diagram

```
            vex 0.9 V                                         ph1e: S_A      ph1: S_B
   mass ----S_M----+ (vss in ph1, vex in ph2)                 ---------      ---------
    |              |                                    +---- C_A 1 pF --------------- outn
   C1             C2       refd (vex in ph1, vss in ph2)|  +- S_B ---------------+
    |              |        |                           |  |                     |
   senp = A_p ----------- C_R 2 pF                      |  |                     |
    |   5 pF parasitic      |                           |  |                     |
    +---- S_A to vcm -------+---------------------------+--+-- C_CDS 18 pF -- B_p -+- chop_in -+
                                                                                               |
   (side n mirrors side p; its C_A and S_B go to outp; in ph1 a 7.3 pF hold load joins each output)                         +----------+    |
                                                                      inp <----+   ota    |<---+
                                                                               | folded   |
   bias (constant-gm + start-up) --> vbp vcp vcn vbn vbcm vcm                   | cascode  |--> chop_out --> outp, outn
   sequencer (RTL) --> phases (drivers) --> ph1 ph1e ph2 ph2e chop init        +----------+        |
                                                                         cmfb (switched-capacitor) <+
```

| Block | File | What it is |
|---|---|---|
| ota | `xschem/ota.sch` | folded cascode, lvt PMOS pair in its own well on the tail (its current over the corners: row ota_current in the results) |
| cmfb | `xschem/cmfb.sch` | switched-capacitor CMFB, precharged by `init` (its output init switches lvt NMOS, 2/0.15, so that they hold the outputs at vcm at the slow corners), no static current |
| chopper | `xschem/chopper.sch` | four lvt transmission gates, used at the OTA's input and output |
| ctn | `xschem/ctn.sch` | C_A, C_R, C_CDS (MIM), S_A, S_B, a 7.3 pF hold load on each output in ph1 only (lowers the ph1 loop's noise bandwidth), and the mass and refd drives (lvt PMOS, well on vex) |
| bias | `xschem/bias.sch` | weak-inversion constant-gm core with start-up, replicas of the OTA's own fingers for every bias, vbcm from a 1/20 replica of one OTA half, vcm = 0.75 V from a current-mode reference on the parasitic pnp, driven by a class-AB follower servoed to it, which takes the OTA's CM current in reset (its level over the corners: row vcm_level in the results) |
| phases | `xschem/phases.sch` | true and complement drivers of ph1, ph1e, ph2, ph2e, chop, init, and of S_A's and S_B's gates, closed while init is high |
| core | `spice/core.spice`, `layout/core.tcl` | chop_in + ota + chop_out + cmfb; drawn in Magic Tcl (common-centroid input pair with dummies, interdigitated cascodes, sinks and sources, mirrored choppers and CMFB, guard rings), 62.5 x 147 um |
| readout | `spice/readout.spice` | core + ctn + bias + phases: the whole analog circuit |
| sequencer | `rtl/sequencer.sv`, `flow/` | the phase sequencer, synthesisable SystemVerilog; the stock ORFS flow on sky130hd (`flow/run.sh`) |
| model | `model/maucap.sv` | the readout as a real-number model, one output a sample from the sequencer's phases |
| budget | `budget/` | the noise budget (closed forms and their series), sizing table, plot |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Icarus Verilog, Yosys,
OpenROAD with ORFS under `$FLOW_HOME`, Magic, Netgen, KLayout (and `$PYTHON_EXE`, a Python with
its klayout module), the SKY130 kit under `$PDK_ROOT`, and **`signoff`, the project's sign-off
command**. Only a run whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every
failure is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

```
bash .ci/run          # installs what the project uses, then runs the tests: `make test`
make readout          # netlists, draws and extracts the core, then simulates the readout at tt: gain, offset, resolution
```

The Makefile puts the venv that `.ci/run` makes (`build/venv`) first on PATH by itself.

The test command is `make test`: the netlists, the sequencer, the core's layout and its
extraction (`make all`; `make extraction` takes signoff's extraction of the drawn core, whose
match with the schematic must pass, and writes each set of parallel fingers as one instance for
the readout benches), the budget's known-answer tests (pytest), the pending list, the drawn
core's own sign-off `signoff run signoff/core.toml` (DRC, LVS, the phase margin on signoff's own
extraction, and two layout faults), then `signoff run signoff/maucap.toml` over every corner.
Outside CI: `make crossings` runs each block's shortest bench at three crossing corners
(`doc/crossings.md`); `make staircase` runs inl's nine levels as one staircase and as nine separate
runs at tt; `make slow-ramp` runs the readout's start-up from a 1 ms vdd ramp at tt (row
readout_cm_settles_slow, `signoff/slow_ramp.toml`), a 1.1 ms transient of about 16 minutes on one core
kept out of CI's time (7 samples to settle, at most 15, in its run of 2026-12-24 22:01 to 22:17 UTC
on a clone of commit 76a96ad, beside `make staircase`). `make flow` runs the sequencer's flow bench alone (about 2 minutes); `make model-run`,
`model-plot`, `model-long` and `model-sine` are the model's records outside CI (`doc/model.md`).
While designing, one bench at one corner: `signoff sim signoff/maucap.toml BENCH --corner tt`.

## Results

<!-- results: generated by `python3 doc/results_table.py` from build/signoff/maucap/report.json -->
From the sign-off run by `.ci/run` on a fresh clone of commit c46dbeb (empty HOME, CI=true) of 2026-12-25 12:34 UTC. Every bench that instantiates the core (chop_in, ota, chop_out, cmfb) simulates its extracted layout (capacitance only, each set of parallel fingers as one instance: `make extraction`), phase_margin included; the other blocks, and the benches that take the core's leaf cells apart (cmloop, headroom), are on their schematics. Verdict: **SIGNOFF OPEN** (not signed off unless PASS).
Wall time of that run: 31.8 min on 8 cores (its checks' times), of the whole `bash .ci/run`: 33 min; its longest bench run: 8.1 min (transient_noise at tt). Measurements, not timed tests.
`make test` in that `.ci/run`: 32.7 min of wall time and 175 core-minutes of CPU (user plus sys), as bash's `time` printed them ("make test: wall 1963.971 s, user 10300.396 s, sys 194.002 s").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Minimum detectable capacitance in 1 kHz, 5 pF parasitics per side (estimate: transistor .noise white level, closed-loop bandwidth and switch kT/C through the combined chopper and CDS closed form) | at most 60 | 53.676 | aF | ss_hot | 42.927 | 53.676 | met on the schematic |
| Transistor estimate of resolution over the budget's prediction, at typical | at least 0.6667, at most 1.5 | 1.0868 |  | tt | 1.0868 | 1.0868 | met on the schematic |
| Gain per fF of C1-C2, differential, 5 pF parasitics, at typical process across supply and temperature | at least 0.873, at most 0.927 | 0.89964 | mV/fF | tt temp=70 vdd=1.62 | 0.89964 | 0.89997 | met on the schematic |
| Gain across supply and temperature, relative to the same process corner at 1.8 V and 27 C | at least -1, at most 1 | -0.03991 | % | ss_cold temp=-20 vdd=1.62 | -0.03991 | 0.01489 | met on the schematic |
| Integral nonlinearity, nine static levels across +-0.5 pF, 5 pF parasitics, each level one chop period, best-fit line | at most 0.15 | 0.002964 | % of 1 pF span | ff_hot | 0.00053994 | 0.002964 | met on the schematic |
| Residual offset before trim, C1 = C2, fixed-seed mismatch at typical | at least -10, at most 10 | 1.3267 | fF | tt sample 15 | -0.71579 | 1.3267 | met on the schematic |
| Closed-loop phase margin of the chopped OTA with its common-mode feedback, feedback factor 0.2, 1 pF load per output (on the extracted core once drawn) | at least 60 | 80.395 | deg | ss_hot | 80.395 | 81.101 | met on the schematic |
| Supply power of the readout on transistors, phase drivers included, averaged over a chop period | at most 360 | 177.68 | uW | tt | 177.68 | 177.68 | met on the schematic |
| SNDR in 1 kHz for a +-0.45 pF sine, on the model with this corner's characterised parameters | at least 55 | 76.136 | dB | ff_hot | 76.136 | 77.732 | met on the schematic |
| Gain of the model against the transistors | at least -1, at most 1 | -0.093077 | % | ff_cold | -0.093077 | 0.032966 | met on the schematic |
| Dynamic range in 1 kHz: full-scale +-0.5 pF sine rms over the in-band noise, on the model | at least 80 | 76.91 | dB | ss_hot | 76.91 | 78.507 | missed on the schematic (stretch) |
| Ticks at which two sampling phases overlap, over every tick of the sequencer's bench | at most 0 | 0 | ticks | tt | 0 | 0 | met |
| Master-clock ticks that the sequencer's bench checked | at least 256 | 4288 | ticks | tt | 4288 | 4288 | met |
| Phase margin of the reset (ph1) unity loop with the sense node floating, worse chop state | at least 45 | 80.68 | deg | ss_cold | 80.68 | 83.688 | met on the schematic |
| Phase margin of the common-mode loop through the switched-capacitor CMFB, worse phase | at least 45 | 86.032 | deg | ff_cold | 86.032 | 87.185 | met on the schematic |
| Bias block settled within 1 % after a 1 us supply ramp, vex first, from the start of the ramp | at most 11 | 9.279 | us | ss_cold | 4.1706 | 9.279 | met on the schematic |
| Bias block settled within 1 % after a 1 ms supply ramp, vex first, from the start of the ramp | at most 1010 | 998.03 | us | ss_cold | 996.24 | 998.03 | met on the schematic |
| Ticks at which a sequencer output is unknown (x or z) in Icarus, reset entries at every tick included | at most 0 | 0 | ticks | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and fast corners, 5 % derate | at least 0 | 7.1214 | ns | tt | 7.1214 | 7.1214 | met |
| Worst hold slack of the routed sequencer at the slow and fast corners, 5 % derate | at least 0 | 0.1634 | ns | tt | 0.1634 | 0.1634 | met |
| Routing and DRC violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| OTA open-loop DC gain with the ph2 load (block budget: >= 75 dB) | at least 75 | 77.967 | dB | ff_cold | 77.967 | 81.149 | met on the schematic |
| OTA secant gain at +-0.3 V per output, output over the input that gives it (block budget: >= 70 dB) | at least 70 | 77.024 | dB | ff_hot | 77.024 | 79.366 | met on the schematic |
| OTA unity-gain bandwidth with the ph2 load (block budget: >= 25 MHz at ss_hot) | at least 25 | 27.91 | MHz | ss_cold | 27.91 | 37.656 | met on the schematic |
| OTA differential white input noise incl. chop_in (block budget: <= 15 nV/rtHz) | at most 15 | 16.115 | nV/rtHz | ss_hot | 12.2 | 16.115 | missed on the schematic |
| OTA supply current (block budget: <= 110 uA) | at most 110 | 109.83 | uA | ff_hot | 63.34 | 109.83 | met on the schematic |
| Output common mode against vcm in the readout's transient, one chop period after the warm-up, worst of the nine levels (block budget: <= 20 mV) | at least -20, at most 20 | 10.328 | mV | ff_cold | -0.72757 | 10.328 | met on the schematic |
| vcm's largest excursion in the first tick of ph1, where S_A ties both summing nodes to it, over each level's eight samples, worst of the nine levels | at least -50, at most 50 | 38.121 | mV | ss_hot | 8.812 | 38.121 | met on the schematic |
| Time constant of the mass drive, worse edge (block budget: <= 95 ns into about 4.5 pF) | at most 95 | 19.127 | ns | ss_hot | 9.3955 | 19.127 | met on the schematic |
| Time constant of the refd drive, worse edge (block budget: <= 95 ns) | at most 95 | 12.966 | ns | ss_cold | 6.1331 | 12.966 | met on the schematic |
| refd's rise ahead of mass's fall at the start of ph1, 50 % points | at least 0 | 2.367 | ns | ff_cold | 2.367 | 13.643 | met on the schematic |
| Worst true/complement crossing offset of the phase drivers (block budget: <= 1 ns) | at most 1 | 0.202 | ns | ss_cold | 0.077 | 0.202 | met on the schematic |
| Average supply current of the phase drivers (block budget: <= 10 uA) | at most 10 | 0.95779 | uA | ff_hot | 0.28667 | 0.95779 | met on the schematic |
| S_A's gate edge before S_B's at the end of reset | at least 100 | 125 | ns | ss_hot | 125 | 125.01 | met on the schematic |
| Input pair and tail saturation margin at vcm, at rest | at least 50 | 61.889 | mV | ss_cold | 61.889 | 551.53 | met on the schematic |
| Output-side saturation margin (NMOS cascodes, sinks, PMOS cascodes, sources) at rest | at least 50 | 83.466 | mV | ff_cold | 83.466 | 126.24 | met on the schematic |
| Bias block supply current with vcm (block budget: <= 20 uA) | at most 20 | 16.123 | uA | ff_hot | 8.7177 | 16.123 | met on the schematic |
| Start-up branches' current once started (block budget: <= 100 nA) | at most 100 | 79.004 | nA | ff_hot | 26.925 | 79.004 | met on the schematic |
| vcm once started under the reset load, 1 us ramp (fixed at 0.75 V, not a fraction of vdd); a reference stuck low or a vcm dragged by the OTA's CM current fails it | at least 0.735, at most 0.765 | 0.75293 | V | ss_hot | 0.74996 | 0.75293 | met on the schematic |
| Samples after release until the output common mode has settled, vex first, 1 us vdd ramp (within the 16-sample warm-up) | at most 15 | 8 | samples | ss_cold tramp=1e-06 | 7 | 8 | met on the schematic |
| Largest distance of A (senp, senn) and B (the CDS nodes on the OTA side) from vcm at the end of a reset of unbounded length (the operating point with rst_n low); the CMFB's 20 mV CM error budget, the level running holds them at, so the first sample starts from a settled state | at most 20 | 4.5483 | mV | ss_cold | 0.334 | 4.5483 | met on the schematic |
| Samples after the release of a reset of unbounded length until the output common mode has settled (within the 16-sample warm-up) | at most 15 | 7 | samples | ff_cold | 3 | 7 | met on the schematic |
| Seeded transient-noise run of the readout over the closed form's OTA parts, S_no, f_c and bw1 from the same run | at least 0.6667, at most 1.5 | 0.97555 |  | tt | 0.97555 | 0.97555 | met on the schematic |
| Sample variance of the model's record with no signal (65536 samples, each chop state about its own mean) against ((C_TOT sigma_w)^2 + sigma_qh^2) / C_A^2 from the model's own noise terms; the variance of 65536 normal samples has 0.55 % rms, so 3 % is five and a half of it, and a lost ph2 draw (-30 % of the variance at ss_hot) or sigma_w off by sqrt(2) (+30 %) fails | at least -3, at most 3 | 1.0672 | % | ff_hot | 1.0173 | 1.0672 | met on the schematic |
| Chop edges outside ph1e over the sequencer's bench, in running and release (chop's clear at reset entry, with every phase forced low, is not counted) | at most 0 | 0 | edges | tt | 0 | 0 | met |
| Shortest gap between ph1 and ph2 over the sequencer's bench, reset entries included | at least 1 | 1 | ticks | tt | 1 | 1 | met |
| Ticks of normal running that differ from the phase table, reset states other than every phase low, chop low and init high, and releases whose init does not fall exactly one tick after ph1 and ph1e rise | at most 0 | 0 | ticks | tt | 0 | 0 | met |
| valid pulses in the 16-sample warm-up after each release, or missing at tick 13 after it, over the sequencer's bench | at most 0 | 0 | pulses | tt | 0 | 0 | met |
| valid samples of the readout's real-number model, driven by the sequencer, off the known C1 - C2 sequence's output by more than six sigma of the model's noise plus 0.1 % | at most 0 | 0 | samples | tt | 0 | 0 | met |
| valid samples of the model that the sequencer's bench checked | at least 32 | 65 | samples | tt | 65 | 65 | met |
| Mismatches of Magic's extraction of the flow's final GDS against its final netlist in Netgen (the flow's own make lvs fails as installed) | at most 0 | 0 |  | tt | 0 | 0 | met |

The drawn core's own sign-off in the same `make test`, `signoff run signoff/core.toml`: **SIGNOFF PASS**; its phase margin is on the core's extraction (an item's text cut at 200 characters).

| Check | Status | What it found |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | core: no violation |
| lvs | pass | core: 46 devices and 18 ports match |
| pex | pass | core: 1004 fF and 0 resistors of wiring in build/signoff/core/netlists/core.spice |
| lef | n/a | - |
| spec | pass | phase_margin: 80.3954 deg (at least 60) at ss_hot; 5 values from 80.395 to 81.101; corners: tt, ss_cold, ss_hot, ff_cold, ff_hot |
| rebuilt | n/a | - |
| goals | n/a | - |
| faults | pass | layout_pair_crossed_row: caught by lvs:core: pfet_01v8_lvt: 16 in the layout, 14 in the schematic (parallel ones as one); unmatched nets of the layout: net@(-29.54,98.845) (2 nfet_01v8_lvt source/drain, 2 pfet_01v8_lvt gate, ...; crossed_chop: caught by spec:phase_margin: -99.601 deg (at least 60) at ss_hot; 5 values from -99.601 to -98.895, 5 outside |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop phase margin at beta = 0.2 with the 1 pF load, on the extracted core | at least 60 | 80.395 | deg | ss_hot | 80.395 | 81.101 | met |
<!-- /results -->

Magic gives each finger of the drawn core its own transistor (193 for the schematic's 43
devices), and ngspice pays each in every time point; the readout benches therefore simulate
signoff's extraction with each set of parallel fingers as one instance (m = mult = N; signoff
matches that netlist against the schematic and Magic's capacitance in every run), and the readout
levels' transients take ngspice's truncation-error tolerance of 7 where XSPICE's devices would set 1.
Against the `.ci/run` of 76a96ad, figure by figure in every bench run: gains and levels within
0.001 %, gain drift within 0.0011 points, INL within 0.00008 points, output CM error within
0.19 mV, vcm's excursion in the first tick of ph1 (a peak over time points) within 0.75 mV,
phase margins within 0.005 deg, the drives' time constants within 0.09 %, power within 0.04 uW;
the offset's 30 mismatch samples within 0.003 fF; transient_noise's ratio 1.154 -> 0.976, another
draw of its seeded sources (Maucap design failures, Sign-off cost). The readout's transients run
at ngspice's reltol of 1e-3 with a 50 ns step ceiling and the master clock's 5 ns edges, and the
levels of a gain or inl run share one transient as a staircase of C1 - C2 in the bench's sensor,
each level's eight samples right after the last level's (CDS resets every sample; `make
staircase` on a clone of 76a96ad, 2026-12-24 22:02 to 22:18 UTC: the nine levels of the one
staircase and of nine separate runs equal to five digits, INL 0.000856 % against 0.000894 %; again
on 9310bb0, 2026-12-25 00:19 to 00:25 UTC: the two within 1 uV of each other and every level
within 0.0009 % of 76a96ad's, INL 0.000824 % against 0.000903 %).
The warm-up after release is 16 samples: a gain transient is 66 us, inl's 178 us. The model
bench takes its gain and its offset from one readout staircase of 0, -0.5 and +0.5 pF (samples
16 to 23 for the offset; `doc/model.md`).

Sign-off cost. The architecture's budget (Budgets) is at most 150 core-minutes of user plus sys
time and 35 minutes of wall time for `make test` on 8 cores. The run above took 175 core-minutes
and 32.7 minutes: the core-minutes are missed (`signoff/pending`, budget:cost). Its commit changes
documents only against 3feb05a, whose `.ci/run` took 128 and 24.6 with every figure of the
results table the same; the cause of the difference was not measured (124 and 23.7 in the
`.ci/run` of 5a71876, 126 and 23.6 in that of 47f4fe5, 292 and 55.2 in that of 76a96ad, 323 and
65 in the review's measurement of the fourth step's first part). Of its 160 minutes of bench
time (each run from its command file to its last file), gain took 61.9 (27 runs, 24 of which
simulate their corner's 1.8 V, 27 C reference again; 42.6 in 3feb05a's run), offset 26.6 (30
runs; 21.0), the model 14.7 (9.8), inl 14.1 (11.5), readout_startup 8.2 (5.7), transient_noise
8.1 (6.4; one run, the last wave) and the rest 26.5 (18); the faults took 5.1 minutes of wall
time after the rows (the model's fault 303 s, its five corners side by side; 254 s). Against the
`.ci/run` of 47f4fe5 only the drives, long-reset and model benches' figures moved (the sequencer
in place of a pulse table, the model's third harmonic; Maucap design failures, Reset and model;
`doc/model.md`).

Commits after the run in the table change the README, `doc/`, the review table and
`signoff/pending`'s text only; they were not run again as a whole.

## What is open

`signoff/pending` is the one list of what is not met (CI prints it), each row with its reason,
best figure and records: the OTA's noise at ss_hot (a block budget of the architecture; the
specification's mdc row, which counts that noise, is met at every corner), the architecture's
noise budget of 50 aF at the hot corners (the specification's 60 aF is met), and two rows missed
at the crossing corners: the OTA's noise at ff_hot_lowvdd_highrc (16.84 nV/rtHz) and the input
pair's headroom at ss_cold_lowrc (19.6 mV), from `make crossings` of 2026-12-24 20:54 UTC on
commit d32f1cc (`doc/crossings.md`; the OTA's DC gain now holds at every crossing), and the
architecture's cost budget of 150 core-minutes in the last `.ci/run` (Sign-off cost above).
After an unbounded reset A and B end within 4.6 mV of vcm at every corner (row
long_reset_hold).

The offset and gain trims (architecture, Trims) are not built yet: `python -m budget.trims` sizes
their arrays from the kit's MIM at its corners, and a trial on a hand-edited netlist, outside the
sign-off, took the offset with 0 and 5 pF of parasitics from up to 180 fF to under 2.3 fF at tt,
ss_hot and ff_hot, but the arrays' capacitance on A took the mdc estimate at ss_hot from 53.7 to
63 to 65 aF by the resolution post, whose capacitor model does not know the arrays, and to 57.6
to 60.0 aF by the budget's ratio (`doc/budget.md`, Trims): the specification's 60 aF is at stake.

The stretch row dynamic_range (80 dB, about 35 aF at every corner) is unmet and out of reach at
this timing: S_B's kT/C alone is 22 aF at 70 C however large C_CDS is, and C_CDS and the hold
load cannot grow because the ph1 loop must settle its A-held load in the three ticks after a chop
edge within the power limit; the budget gives 47 aF at 70 C (`python -m budget.sizing` prints the
gap). A retimed reset would reach 37 to 40 aF at about 342 uW; that is a second mode, not a change
of this one. The row is printed and gates nothing.

## Documents

- `doc/budget.md`: the noise budget, its formulas, the sizing table.
- `doc/design_review.rst`: each design-review finding with its test or run.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/mdc_vs_parasitics.png`: minimum detectable capacitance against parasitic capacitance
  (made by `make plot`).
- `doc/crossings.md`: each block's shortest bench at the crossing corners (made by
  `make crossings`).
- `doc/datasheet.md`: the datasheet; its rows table and curves (`doc/ds_*.png`) are made by
  `make datasheet RUN=... RUN_NAME=...` from a sign-off run's folder.
- `doc/model.md`: the real-number model, its parameters' block simulations, its records outside
  CI (`make model-run`, `model-plot`, `model-long`, `model-sine`) and its fault.
- `doc/core_layout.png`: the drawn core (made by `make doc/core_layout.png`).

![core layout](doc/core_layout.png)
