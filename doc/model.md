# Maucap model

`model/maucap.sv` is the readout as a real-number SystemVerilog model (module `maucap_model`,
Icarus 13, `iverilog -g2012`). The command bench `model` (`benches/model.py`) characterises the
readout's blocks at a corner, runs the model in Icarus with those parameters, and sets the model's
gain against the transistors'. It prints the rows sndr, model_gain and dynamic_range (Maucap
specification, How each row is checked) and the project's row model_noise.

## Interface

| Port | Dir | Type | What |
|---|---|---|---|
| ph1, ph1e, ph2, ph2e, chop, init | in | logic | the sequencer's outputs; the model has no counter of its own |
| dc | in | real | C1 - C2 in farads |
| vout | out | real | V(outp) - V(outn), updated at the fall of ph2e |

The chop state and C1 - C2 are taken at the fall of ph1e (chop moves only while ph1e is high, and
A floats from S_A's opening), the charge held by S_B at the fall of ph1, and the output at the
fall of ph2e, for a sample whose reset ended with init low; `init` high clears the output. Parameters (defaults: the design's nominal capacitors,
vex = 0.9 V, an OTA of 100 dB, no offset, the resolution bench's noise at tt, noise on, seed 1):

| Parameter | Default | What |
|---|---|---|
| C_A, C_R, C_CDS | 1, 2, 18 pF | the ctn's MIM per side |
| C_S, C_P | 2, 5 pF | the sensor at rest and the parasitic on A (the bench's) |
| C_IN | 0 | the OTA's input capacitance per side, as the ph2 loop's noise gain sees it |
| C_G | 0 | the core's input capacitance per side (input chopper and gates), which B charges as the OTA's input moves |
| VEX | 0.9 V | excitation |
| VCM | 0.75 V | A's level in reset |
| E1 .. E5 | 1e-5, 0 ... | the OTA's input error e(v) = E1 v + ... + E5 v^5 for a differential output v, chop state 0, its offset at v = 0 taken out |
| V_OS, V_OS_CHOP | 0 | the offset left after CDS at the output: its mean, and the part that follows the chop state |
| SIGMA_W | 36.1 uV | one ph2 sample of the OTA's noise, at its input |
| SIGMA_QH | 0.567 fC | the charge held when S_B opens (OTA's unity-loop noise and S_B's kT/C, both sides) |
| NOISE, SEED | 1, 1 | 0 turns the noise off; the seed of `$random` |

`model/maucap_tb.sv` is the model bench's testbench: the RTL sequencer on an 8 MHz clock, rst_n
low from time 0 (set in its initial block, so the sequencer's flops reset at once) and released
at 1 us, C1 - C2 = dc_f + amp_f sin(2 pi f t) updated at every clock edge, and
one line "vout chop" per sample from the first `valid` on. It includes `maucap_params.svh`, which
the bench writes into its run folder; its own parameters NOISE and SEED are set with
`iverilog -P`.

## Equations

Per sample, with s = +1 in chop state 0 and -1 in chop state 1:

    C_0 = C_S + C_R + C_P          C_X = C_0 + C_A
    C_tot = C_X + C_IN (1 + C_X / C_CDS)        beta = C_A / (C_X + C_G (1 + C_X / C_CDS))
    dV_A = (C_S - C_R) vex / C_sigma            C_sigma = C_X + C_CDS C_IN / (C_CDS + C_IN)
    q = (C1 - C2)|ph2e (vex - VCM - dV_A) + (C1 - C2)|ph1e VCM
    v = q / C_A - s e(s v) / beta              (six fixed-point steps)
    vout = v + V_OS + s V_OS_CHOP + (C_tot w + q_h) / C_A
    w ~ N(0, SIGMA_W) drawn at the fall of ph2e,  q_h ~ N(0, SIGMA_QH) drawn at the fall of ph1

q is the sensor's charge in ph2 (mass at vex, A at VCM + dV_A) less its charge when S_A opens
(mass at vss, A at VCM), with C1 - C2 at the fall of ph2e and of ph1e; for a still sensor it is
(C1 - C2) (vex - dV_A), and for a moving one the readout's sample leans about 1 us towards S_A's
opening.

dV_A is the step of the summing nodes' common mode in ph2. Each side receives (C_side - C_R) vex;
the common part, (C_S - C_R) vex, cannot reach the outputs, whose common mode the CMFB holds, and
B floats, so it moves both A nodes by dV_A. C1 and C2 then see vex - dV_A instead of vex. With
the nominal 2 pF C_R the term is zero; the MIM corners move C_R by about 12 % against the sensor's
fixed 2 pF, and the term moves the gain by +2.4 % at ss and -2.5 % at ff (below). The OTA's
error e(v) is the static transfer of the ph2 OTA; CDS removes its offset, and its even part
changes sign with the chop state, so it averages over a chop period as the transistors' does.
B floats from S_B's opening, so when the OTA's input moves by e(v) in ph2 the charge C_G e(v)
that the core's input takes comes through C_CDS from A: beta counts C_G, and the OTA's third
order reaches the output as E3 v^3 / beta. C_tot, the noise's, counts C_IN instead: the
resolution deck refers the OTA's noise to a source between B and the core's input, ahead of the
chopper and the gates, so its noise gain, and the input-referred noise read through it, leave
C_G out consistently (c_in_fit_pf is about 0).

## Parameters from block simulations

Each is one ngspice run on sign-off's header and the cells' netlists at the corner, in the run
folder. The offset comes from the zero level of the readout staircase that also gives the
transistors' gain; the model's gain does not depend on it.

| Parameter | Run | How |
|---|---|---|
| C_A, C_R, C_CDS | model_caps | the ctn netlist's cap_mim_m3_1 instances, grouped by the nodes they join (A to the opposite output, A to refd, A to B), each size simulated at the corner's MIM model (.ac, 1 kHz); both sides must agree to 0.1 % |
| C_S, C_P | | the bench's 2 pF and 5 pF |
| E1 .. E5 | model_ota | benches/lib/ota_open.spice (the OTA in ph2 on the bias block and the SC CMFB, with its ph2 load) finds vid for vod = 0 and +-0.6 V; benches/lib/model_ota.spice takes 25 .op points over 1.3 times that span; a least-squares fifth-order fit of vid(vod) - vid(0) within the full scale's output, +-0.5 V (13 to 15 of the points) |
| C_G | model_ota | the same deck at vod = 0: an .ac at 10 Hz, below the OTA's pole, where the outputs follow the input as at DC; C_G = Im(i_p - i_n) / omega for a differential 1 V through the sources' 10 ohm |
| SIGMA_W, SIGMA_QH, C_IN | resolution/run | the resolution bench's deck (benches/resolution.sp) and post (S_no, f_c, bw1, C_in) through the budget's `budget.resolution.mdc` with the corner's capacitors: one sample's share of the ph2 part and of the held part (in-band share 2 BW T_s) |
| VCM | resolution/run | A's level in the same deck's .op (a_cm_v) |
| V_OS, V_OS_CHOP | readout | level 0 (C1 = C2 = 2 pF, 5 pF parasitics) of the staircase 0, -0.5, +0.5 pF from `run_levels()` of benches/readout_levels.py: samples 16 to 23 after release, the window the gain uses; V_OS is their mean (level_v), V_OS_CHOP half the difference of the means of the first four (chop state 0, level_a_v) and the last four (chop state 1, level_b_v) |

The resolution post derives C_in from the ph2 loop's noise gain (printed as c_in_fit_pf, a fit
and not a capacitance); it reads 0 to 0.002 pF at the five corners (noise gain within 0.1 % of
C_X / C_A), so the model's noise is (C_X w + q_h) / C_A. Its static loop takes C_G from the OTA
deck instead (above).

## The bench's records and figures

- Gain: the model without noise at -0.5 and +0.5 pF, each level the mean of the 8 samples of the
  first chop period after the warm-up (the gain bench's definition; the bench checks that the
  model's record has chop state 0 in the first four and 1 in the last four, as the readout's
  level has); the transistors' gain from levels 1 and 2 of the readout staircase 0, -0.5,
  +0.5 pF (`run_levels()` of benches/readout_levels.py, 8 samples a level from sample 16 after
  release, as the gain bench's), in the same run folder at the same corner.
  gain_match_pct = 100 (model / transistors - 1).
- SNDR: a +-0.45 pF sine of 29 cycles in 65536 samples (221.25 Hz, coherent), noise on, 4-term
  Blackman-Harris window; the signal is its bin +-4, bins 0 to 3 are left out, and the noise and
  distortion in 0 to 1 kHz is the mean of the other in-band bins over the 131 bins of the band.
- DR: the same for a +-0.5 pF sine's signal bins over the in-band noise of a record with no
  signal (dc = 0), both with noise on.
- Noise (row model_noise): the no-signal record's sample variance, each chop state about its own
  mean (the offset's chop part is not noise), against the model's own per-sample variance
  ((C_tot SIGMA_W)^2 + SIGMA_QH^2) / C_A^2. noise_var_dev_pct = 100 (record / model - 1);
  noise_idle_uv and noise_model_uv are the two as rms. The variance of 65536 normal samples
  has sqrt(2 / 65536) = 0.55 % rms, and the row allows +-3 %: the ph2 part is 26 to 31 % of the
  variance (31 % at ss_hot), so a lost ph2 draw or SIGMA_W off by sqrt(2) fails it (below).
- Also printed: the model's mdc (the no-signal record's in-band noise over its gain) beside the
  estimate it was drawn from (mdc_af, the budget's `mdc` with the corner's capacitors) and the
  resolution post's own mdc (mdc_resolution_af), the capacitors, the OTA's A_0 and fit residual, the
  offsets. `model_spectrum.dat` is the +-0.45 pF record's spectrum (`make model-plot`).

The bench takes about 2 minutes a corner (eight runs side by side in the `.ci/run` of 47f4fe5,
on the core's extraction with its parallel fingers as one instance); at tt: the ctn's MIM 1 s,
the OTA's 25 operating points 23 s, the resolution deck 4 s, the readout staircase of three
levels 61 s, the model's five records in Icarus 22 s (it was 7.9 minutes of CPU on 2026-12-24
14:50 UTC, with the 32-sample warm-up and every finger of the extraction simulated alone). With
C_G's .ac added, the OTA deck took 27 s and the bench 118 s at tt (`signoff sim` of 2026-12-25
01:14 UTC on 5e43fe2, beside three other runs).

## Results

From the model bench in the `.ci/run` of 2026-12-25 01:49 to 02:13 UTC on a fresh clone of
commit 5a71876 (the OTA's fit within +-0.5 V and C_G in beta, The third harmonic below; the core's
extraction with parallel fingers as one instance), eight runs side by side: 1.9 (tt), 2.0
(ss_cold), 2.1 (ss_hot), 1.9 (ff_cold) and 1.8 (ff_hot) minutes. Against the `.ci/run` of
47f4fe5, before the model's change: gain_match_pct within 0.035 points, sndr within 0.11 dB
(ff_hot), the mdc figures within 0.04 %, noise_var_dev_pct and the offsets equal. The mdc
estimate is the budget's `mdc` with the corner's capacitors (mdc_af), the resolution post's its
own (mdc_resolution_af).

| Corner | sndr_db | dr_db | gain_match_pct | model mV/fF | transistors mV/fF | noise_var_dev_pct | mdc model aF | mdc estimate aF | mdc resolution post aF | A_0 dB | offset uV (chop part) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 76.97 | 77.73 | -0.034 | 0.89955 | 0.89986 | +1.03 | 45.9 | 47.8 | 47.8 | 79.8 | 0.9 (1.2) |
| ss_cold | 77.11 | 77.88 | +0.033 | 0.81927 | 0.81900 | +1.05 | 45.1 | 48.3 | 48.3 | 79.8 | 28.0 (46.7) |
| ss_hot | 76.14 | 76.91 | +0.030 | 0.81934 | 0.81910 | +1.02 | 50.5 | 53.7 | 53.7 | 81.1 | 28.0 (46.8) |
| ff_cold | 77.73 | 78.51 | -0.093 | 0.99411 | 0.99503 | +1.07 | 42.0 | 42.9 | 42.9 | 78.0 | -36.0 (-61.4) |
| ff_hot | 76.14 | 77.02 | -0.086 | 0.99408 | 0.99494 | +1.07 | 49.8 | 51.0 | 51.0 | 78.7 | -36.0 (-61.7) |

sndr (>= 55 dB), model_gain (+-1 %) and model_noise (+-3 %) hold at every corner.
dynamic_range (stretch, 80 dB) is missed by 1.5 to 3.1 dB, as the budget says it must be at this
timing: 77 dB is a 47 aF mdc. The idle record's rms against the model's terms: 684.5 against
681.0 uV at tt, 615.1 against 611.9 at ss_cold, 683.4 against 680.0 at ss_hot, 696.5 against
692.8 at ff_cold, 826.9 against 822.6 uV at ff_hot; the same seed's draws, scaled, give about
+1.05 % of variance at every corner, two of its 0.55 % rms. The model's mdc is one seed's draw of
65536 samples (about 63 independent bins in the band, so about 6 % rms); over 2^20 samples it is
46.7 aF at tt against the estimate's 47.2 (run of 04:06 UTC, below). Against the bench runs of
14:30 to 15:00 UTC on 4a04884 (32-sample warm-up, regular NMOS init switches) sndr and dr moved
by at most 0.01 dB, gain_match_pct by at most 0.002 points, noise_var_dev_pct by at most 0.01
points; the offset from 1.4 to 0.8 uV at tt and from -33.4 and -33.7 to -36.0 and -36.1 uV at
ff_cold and ff_hot.

The ph2 part is 26 to 31 % of the model's variance (26.3 % at ff_hot, 30.6 % at ss_hot). On the
parameter file of the ss_hot run of 14:30 UTC on 4a04884, the model rebuilt with its SIGMA_W
changed and set against the terms it was given (Icarus by hand, 2026-12-24 14:39 UTC) reads
-29.8 % without the ph2 draw, +31.6 % with SIGMA_W times sqrt(2) and -14.3 % with SIGMA_W over
sqrt(2): the row fails each.

The offset, from samples 16 to 23 after release (samples 32 to 39 before the 16-sample warm-up),
reads 28.0 uV at ss_cold; the separate injection run that gave it before, from samples 8 to 15,
read 29 uV (04:06 UTC on 8081f45), inside the old warm-up.

### The C_R term

The model without noise and with the C_R term taken out (C_S set equal to C_R, C_P raised by the
difference, so C_0 is unchanged), on the parameter files of the runs of 04:01 to 04:23 UTC on
8081f45 (iverilog and vvp by hand on 2026-12-24 03:50 UTC):

| Corner | with the term, mV/fF | without, mV/fF | transistors, mV/fF | without, against the transistors |
|---|---|---|---|---|
| tt | 0.89933 | 0.89951 | 0.89937 | +0.015 % |
| ss_cold | 0.81917 | 0.80013 | 0.81876 | -2.28 % |
| ff_hot | 0.99376 | 1.01876 | 0.99414 | +2.48 % |

Without it the model misses the transistors by more than 1 % at ss and ff; with it, by 0.06 %
at most.

## Records outside CI

- `make model-long` (from the tt run of `make model-run`): the model's records over 2^20
  samples (a sine of 465 cycles, 221.7 Hz). Run of 2026-12-24 04:06 UTC on the parameters of
  the tt run of 04:01 UTC on 8081f45 (5.5 minutes): sndr_db 76.68, dr_db 77.58, mdc 46.70 aF
  against the resolution estimate's 47.22 aF (-1.1 %), gain 0.899335 mV/fF.
- `make model-sine` (signoff/model_sine.toml): a one-cycle +-0.45 pF sine of 512 samples
  (976.6 Hz) on the readout's transistors, the sensor moving in charge form, against the model
  without noise on the same input, sample for sample. Run of 2026-12-24 03:57 UTC on 8081f45
  (32 minutes on one core): amplitude 0.40472 V on the transistors and 0.40470 V on the model
  (-0.005 %); THD (harmonics 2 to 5) -99.7 and -106.1 dB; the residual after a fitted sine
  3.5 and 2.7 uV rms. Sample against sample the records differ by 152 uV rms (217 uV at most):
  the model's sine leads by 0.53 mrad, about 86 ns at 976.6 Hz, less than a tick. Before the
  model took C1 - C2 at S_A's opening as well (run of 03:20 UTC on f3de2e8, which took it at the
  fall of ph2e only), the lag was about 0.9 us and the difference 1573 uV rms: the readout's
  sample holds the sensor's reset charge at vcm, so it leans towards S_A's opening.
  `make model-long` needs only a run's parameter file, and `make model-sine` runs the same
  characterisation as the model bench. The sine record's later runs (2026-12-25, at tt and
  ff_hot) are in the next section.

### The third harmonic

The one-cycle +-0.45 pF sine of 512 samples at tt and ff_hot (`signoff sim
signoff/model_sine.toml model_sine --corner C --out DIR`, the two corners side by side, 19
minutes each), with each figure's harmonic over the fundamental; the bench prints THD
(harmonics 2 to 5) and, since 5e43fe2, H3:

| Run (2026-12-25 UTC) | Commit | Corner | Transistors THD, H2, H3 dB | Model THD, H3 dB | sine_gain_match_pct |
|---|---|---|---|---|---|
| 00:24 to 00:43 | 9310bb0 | tt | -100.80, -106.68, -102.19 | -110.42, -111.38 | -0.014 |
| 00:24 to 00:43 | 9310bb0 | ff_hot | -89.39, -104.94, -89.57 | -98.18, -102.62 (H5 -100.11) | -0.054 |
| 01:20 to 01:39 | 5e43fe2 | tt | -100.80, -106.68, -102.19 | -101.49, -101.51 | -0.034 |
| 01:20 to 01:39 | 5e43fe2 | ff_hot | -89.39, -104.94, -89.57 | -90.35, -90.39 | -0.088 |

The transistors' records are the same in both (the circuit did not change). The model carries no
H2: its even error flips with the chop state. C_G read 1.2572 pF (tt) and 1.4486 pF (ff_hot), E3
+1.184e-5 and +2.30e-5 (it was -9.85e-6 and -7.67e-5 from the fit within +-0.75 V), the fit's
worst residual 4 nV and 10 nV (323 nV and 1309 nV).

The readout's own sources, each tested by a run (ngspice 45 on one thread on copies of the
sine run's deck unless said; 128 samples, 3906.25 Hz, where the transistors read H3 -101.38 dB
at tt and -89.39 dB at ff_hot in runs of 00:47 to 00:51; a3 is the output's cubic coefficient,
v = ... + a3 v^3, from H3's size and sign):

- The OTA's static transfer beyond the fit: shown, the main source. The 25 points of the 00:24
  runs fitted again, the model rebuilt in Icarus on those runs' parameter files with E1 .. E5
  changed (00:47 UTC): model H3 at tt -111.38 (fifth order within +-0.75 V), -103.59 (+-0.6 V),
  -103.05 (+-0.5 V); at ff_hot -102.62, -92.96, -92.25. Within +-0.5 V a seventh or ninth order gives
  the same H3 within 0.1 dB (worked in Python with beta = 0.1). The OTA compresses steeply towards +-0.7 V (its gain 2.6 % down
  at 0.41 V at tt), and a fifth order over the whole sweep bends the wrong way inside the
  readout's +-0.45 V. In the readout itself (probes on the differences of B's and A's nodes,
  runs of 00:53 to 00:57), the OTA's input at the fall of ph2e reads 1.0182e-4 v + 1.80e-5 v^3
  at tt and 1.1537e-4 v + 4.34e-5 v^3 at ff_hot, the fit within +-0.5 V 1.0181e-4 v + 1.72e-5
  v^3 and 1.1535e-4 v + 4.46e-5 v^3 read the same way.
- The core's input capacitance: shown. In the same runs C_CDS's differential voltage grows in
  ph2 as 1.28 pF (tt) and 1.47 pF (ff_hot) per side would take from B's swing; the OTA deck's
  .ac gives 1.257 and 1.449 pF at 1 to 10 Hz (1.196 and 1.306 pF at 100 kHz, above the OTA's
  pole; 01:12 UTC). The model's beta left it out (C_IN, the noise fit, reads about 0).
- Slewing or incomplete settling: not a source by itself. The readout at half the clock (a
  250 ns tick, every phase twice as long) reads H3 -100.96 against -101.38 dB at tt (00:38 to
  00:43) and -90.12 against -89.39 dB at ff_hot (00:49 to 00:54); the output's last 100 ns of
  ph2 carry a cubic of 4e-6 v^3 (0.07 uV of H3). Parts of the budget below do follow the
  reset's settling and offset one another: at half the clock K (below) moves from -5.0e-5 to
  +4.4e-5 V/V^2 at tt and from 1.27e-4 to 1.13e-4 V/V^2 at ff_hot.
- Leakage of the open switches in ph2 (S_B between the outputs and B, hot): ruled out by the
  same half-clock runs, where it would double.
- The input common mode: at ff_hot B's common mode sits 18 mV above the outputs' in ph2 (dV_A);
  the OTA deck with its input 22 mV up (00:48) gives E3 within 0.3 %. Ruled out.
- Junction capacitance of the switches on the outputs, on A and on B: the 32 switch transistors
  (S_A, S_B, the hold switches, both choppers, the CMFB's output and init switches) with
  ad = as = pd = ps = 0 (01:13 to 01:19): H3 -101.41 (tt) and -89.11 dB (ff_hot). Ruled out.
- The CMFB: a part. A's common mode at the fall of ph2e, less its level when S_A opens, moves as
  K v^2 with K = -4.97e-5 (tt) and +1.285e-4 V/V^2 (ff_hot) (the outputs' common mode in ph2
  -0.58e-4 and +4.9e-4 v^2), and C1 - C2 sees it: a3 = -K / vex.
- Signal-dependent charge injection: ruled out beyond 7 %. S_A and S_B open at levels that do
  not follow the signal (A at vcm, B at the reset output); A's charge budget from 3 ns before
  S_A opens to the fall of ph2e closes to 7 % (tt) and 1 % (ff_hot) of the output's cubic
  without an injection term.

The budget of a3 (1e-4 V^-2) in the probe runs of 00:53 to 00:57 on 9310bb0:

| Part | tt | ff_hot |
|---|---|---|
| the OTA's e(v) through C_X | -1.80 | -4.75 |
| C_G, charged through C_CDS | -0.26 | -0.98 |
| the reset's residue on C_CDS between S_A's and S_B's openings | -0.68 | +0.68 |
| A's common mode, K v^2 | +0.48 | -1.76 |
| the moving sensor's lean, other | +0.13 | +0.11 |
| sum | -2.13 | -6.70 |
| the readout's output, 128 samples (512 samples) | -2.07 (-1.89) | -6.76 (-6.63) |

Attempts, the model rebuilt by hand in Icarus on the 00:24 runs' parameter files against their
transistors' records (2026-12-25 01:09 to 01:11 UTC; gap = model THD - transistors' THD):

1. The fit within +-0.5 V alone: -103.04 dB at tt (gap -2.24 dB), -92.21 dB at ff_hot (-2.83 dB).
   Within 3 dB, narrowly.
2. With A's common-mode term, q less (C1 - C2) K v^2: -106.39 (-5.59 dB), -89.95 (-0.56 dB).
   A miss at tt, where the reset's residue offsets the term.
3. With C_G (1.28, 1.47 pF) as well: -104.18 (-3.38 dB), -88.40 (+0.99 dB). A miss at tt.
4. The fit and C_G without K: -101.47 (-0.67 dB), -90.24 (-0.86 dB); the committed model
   (5e43fe2) reads the same in the runs of 01:20.
5. Check: 4 with K and the reset's residue as a memory of the previous sample, q less
   (C_X + C_CDS)(R1 v' + R3 v'^3) with R from the probe runs: -100.94 (-0.15 dB), -89.20
   (+0.18 dB). The budget closes; these two terms are left out, since they offset each other
   (to -0.20 at tt, -1.08 at ff_hot) and R3 needs a staircase of five levels.

The model's gain moves with C_G: the model bench at tt (`signoff sim` of 01:14 on 5e43fe2)
reads gain_match_pct -0.034 against -0.013 (the old model on the parameter file of the 00:24
run, by hand at 01:17), sndr_db 76.97 (76.97), dr_db 77.73 (77.73), noise_var_dev_pct +1.03
(+1.03), ota_a0_db 79.83 (79.69), ota_fit_uv 0.0041 (0.32). At the other corners (`signoff
sim` of 01:40 to 01:45 UTC on 5e43fe2, three side by side, 2.0 minutes each) against the
`.ci/run` of 47f4fe5 (Results): gain_match_pct +0.033 (+0.049) at ss_cold, +0.030 (+0.048) at
ss_hot, -0.093 (-0.064) at ff_cold, -0.086 (-0.052) at ff_hot; sndr_db 77.11, 76.14, 77.73
and 76.14 (76.25 at ff_hot, where the model's H3, now -90 dB, lies in the band); dr_db and
noise_var_dev_pct within 0.01; C_G 1.129, 1.298, 1.218 and 1.449 pF. Every row reads as
before (dynamic_range, the stretch, still missed).

## Fault

`tests/faults/refd_gate_polarity.patch` puts ph1 on the gate of the refd drive's PMOS instead of
ph1b: refd floats in ph1 and is fought over by both drives in ph2, so C_R cancels only part of
the sensor's common charge. The model, built from the ctn's capacitors as drawn, keeps its gain;
the readout's falls. In the worktree with the patch applied (`make netlist`, then the model
bench at tt; 2026-12-24 14:41 UTC on the benches of 4a04884, 7.9 minutes, 7.8 minutes of CPU),
gain_match_pct reads +9.54 % (transistors 0.82136 mV/fF): the row model_gain fails. sndr
(76.97 dB) and model_noise (+1.04 %) are unchanged: the blocks' noise does not see the drive.
Earlier runs on the benches of 42133fa and 982e944 (2026-12-24 from 03:14 and 03:50 UTC) read
+7.71 % at ss_cold, +9.91 % at ss_hot and +9.95 % at ff_hot. Sign-off reruns the model bench at
every corner for it: in the `.ci/run` of 47f4fe5 (2026-12-25 00:09 to 00:13 UTC) gain_match_pct
read +9.54 % (tt), +7.68 % (ss_cold), +9.88 % (ss_hot), +8.92 % (ff_cold) and +9.92 % (ff_hot),
the five corners side by side in 230 s, and the fault passed (the same figures in that of
76a96ad, about 4 minutes a corner); with the model's third-harmonic change, in the `.ci/run` of
5a71876 (2026-12-25 02:09 to 02:13 UTC): +9.52, +7.66, +9.86, +8.89 and +9.88 %, 237 s, passed.
