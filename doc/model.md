# Maucap model

`model/maucap.sv` is the readout as a real-number SystemVerilog model (module `maucap_model`,
Icarus 13, `iverilog -g2012`). The command bench `model` (`benches/model.py`) characterises the
readout's blocks at a corner, runs the model in Icarus with those parameters, and sets the model's
gain against the transistors'. It prints the rows sndr, model_gain and dynamic_range (Maucap
specification, How each row is checked).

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
| VEX | 0.9 V | excitation |
| VCM | 0.75 V | A's level in reset |
| E1 .. E5 | 1e-5, 0 ... | the OTA's input error e(v) = E1 v + ... + E5 v^5 for a differential output v, chop state 0, its offset at v = 0 taken out |
| V_OS, V_OS_CHOP | 0 | the offset left after CDS at the output: its mean, and the part that follows the chop state |
| SIGMA_W | 36.1 uV | one ph2 sample of the OTA's noise, at its input |
| SIGMA_QH | 0.567 fC | the charge held when S_B opens (OTA's unity-loop noise and S_B's kT/C, both sides) |
| NOISE, SEED | 1, 1 | 0 turns the noise off; the seed of `$random` |

`model/maucap_tb.sv` is the model bench's testbench: the RTL sequencer on an 8 MHz clock, rst_n
released at 1 us, C1 - C2 = dc_f + amp_f sin(2 pi f t) updated at every clock edge, and
one line "vout chop" per sample from the first `valid` on. It includes `maucap_params.svh`, which
the bench writes into its run folder; its own parameters NOISE and SEED are set with
`iverilog -P`.

## Equations

Per sample, with s = +1 in chop state 0 and -1 in chop state 1:

    C_0 = C_S + C_R + C_P          C_X = C_0 + C_A
    C_tot = C_X + C_IN (1 + C_X / C_CDS)        beta = C_A / C_tot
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

## Parameters from block simulations

Each is one ngspice run on sign-off's header and the cells' netlists at the corner, in the run
folder; none comes from the readout run that gives the transistors' gain.

| Parameter | Run | How |
|---|---|---|
| C_A, C_R, C_CDS | model_caps | the ctn netlist's cap_mim_m3_1 instances, grouped by the nodes they join (A to the opposite output, A to refd, A to B), each size simulated at the corner's MIM model (.ac, 1 kHz); both sides must agree to 0.1 % |
| C_S, C_P | | the bench's 2 pF and 5 pF |
| E1 .. E5 | model_ota | benches/lib/ota_open.spice (the OTA in ph2 on the bias block and the SC CMFB, with its ph2 load) finds vid for vod = 0 and +-0.6 V; benches/lib/model_ota.spice takes 25 .op points over 1.3 times that span; a least-squares fifth-order fit of vid(vod) - vid(0) within +-0.75 V |
| SIGMA_W, SIGMA_QH, C_IN | resolution/run | the resolution bench's deck (benches/resolution.sp) and post (S_no, f_c, bw1, C_in) through the budget's `budget.resolution.mdc` with the corner's capacitors: one sample's share of the ph2 part and of the held part (in-band share 2 BW T_s) |
| VCM | resolution/run | A's level in the same deck's .op (a_cm_v) |
| V_OS, V_OS_CHOP | model_injection | the readout at C1 = C2 = 2 pF, 5 pF parasitics, samples 8 to 15 after release (one whole chop period): their mean and the part that follows the chop state |

The resolution post derives C_in from the ph2 loop's noise gain; it reads 0 to 0.002 pF at the
five corners (noise gain within 0.1 % of C_X / C_A), so the model's beta is C_A / C_X.

## The bench's records and figures

- Gain: the model without noise at -0.5 and +0.5 pF, each level the mean of the 8 samples of the
  first chop period after the warm-up (the gain bench's definition); the transistors' gain from
  `run_levels()` of benches/readout_levels.py, the same staircase of two levels as the gain bench,
  in the same run folder at the same corner. gain_match_pct = 100 (model / transistors - 1).
- SNDR: a +-0.45 pF sine of 29 cycles in 65536 samples (221.25 Hz, coherent), noise on, 4-term
  Blackman-Harris window; the signal is its bin +-4, bins 0 to 3 are left out, and the noise and
  distortion in 0 to 1 kHz is the mean of the other in-band bins over the 131 bins of the band.
- DR: the same for a +-0.5 pF sine's signal bins over the in-band noise of a record with no
  signal (dc = 0), both with noise on.
- Also printed: the model's mdc (the no-signal record's in-band noise over its gain) beside the
  resolution estimate it was drawn from, the capacitors, the OTA's A_0 and fit residual, the
  offsets. `model_spectrum.dat` is the +-0.45 pF record's spectrum (`make model-plot`).

The bench takes about 5 minutes a corner on one core; at tt (2026-12-24 04:01 UTC): the OTA's 25
operating points 46 s, the resolution deck 7 s, the injection run 55 s, the model's five records
in Icarus 18 s, the readout staircase 2.9 minutes.

## Results

`signoff sim signoff/maucap.toml model --corner CORNER`, one corner a run beside one other
ngspice run, on 2026-12-24, all on commit 8081f45: tt by `make model-run` at 04:01 UTC
(5.0 minutes), ss_cold at 04:06 (6.2), ss_hot at 04:12 (5.2), ff_cold at 04:17 (5.5) and ff_hot
at 04:23 UTC (5.6 minutes). The runs of 03:20 to 03:43 UTC on f3de2e8 and b1c195e, before the
model took the sensor at two instants, gave the same figures (sndr at ff_hot 76.102 against
76.101 dB; a still sensor's output is the same).

| Corner | sndr_db | dr_db | gain_match_pct | model mV/fF | transistors mV/fF | mdc model aF | mdc resolution aF | A_0 dB | offset uV (chop part) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 76.83 | 77.39 | -0.004 | 0.89933 | 0.89937 | 47.7 | 47.2 | 76.6 | 2.3 (2.2) |
| ss_cold | 76.92 | 77.48 | +0.051 | 0.81917 | 0.81876 | 47.3 | 47.9 | 77.5 | 29 (48) |
| ss_hot | 76.00 | 76.58 | +0.054 | 0.81926 | 0.81882 | 52.4 | 53.2 | 78.3 | 31 (51) |
| ff_cold | 77.59 | 78.13 | -0.050 | 0.99365 | 0.99416 | 43.8 | 42.2 | 74.3 | -33 (-60) |
| ff_hot | 76.10 | 76.65 | -0.038 | 0.99376 | 0.99414 | 52.0 | 50.1 | 74.8 | -33 (-61) |

sndr (>= 55 dB) and model_gain (+-1 %) hold at every corner. dynamic_range (stretch, 80 dB) is
missed by 2.4 to 3.5 dB, as the budget says it must be at this timing: 77 dB is a 47 aF mdc.
The model's mdc is one seed's draw of 65536 samples (about 63 independent bins in the band, so
about 6 % rms); over 2^20 samples it is 46.7 aF at tt against the estimate's 47.2 (below).

### The C_R term

The model without noise and with the C_R term taken out (C_S set equal to C_R, C_P raised by the
difference, so C_0 is unchanged), on the parameter files of the runs above (iverilog and vvp by
hand on 2026-12-24 03:50 UTC):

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

## Fault

`tests/faults/refd_gate_polarity.patch` puts ph1 on the gate of the refd drive's PMOS instead of
ph1b: refd floats in ph1 and is fought over by both drives in ph2, so C_R cancels only part of
the sensor's common charge. The model, built from the ctn's capacitors as drawn, keeps its gain;
the readout's falls. In a patched copy (`make netlist`, then the model bench; on 2026-12-24 at tt
and ss_cold from 03:14 UTC on the benches of 42133fa, at ff_hot and ss_hot from 03:50 UTC on
those of 982e944), gain_match_pct reads +9.57 % at tt (transistors 0.82081 mV/fF), +7.71 % at
ss_cold (0.76057), +9.91 % at ss_hot (0.74542) and +9.95 % at ff_hot (0.90384): the row
model_gain fails. sndr is unchanged (76.83 dB at tt): the blocks' noise does not see the drive.
Sign-off reruns the model bench at every corner
for it.
