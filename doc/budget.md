# Maucap noise budget

The Python budget (`budget/`) turns the OTA's figures into the minimum detectable capacitance
at 5 pF of parasitics. The same function, `budget.resolution.mdc`, gives the budget's own
prediction (`budget.design.predict`) and the resolution bench's figure
(`benches/resolution_post.py`), so budget_ratio compares like with like.

Source: N. Ebrahimi Seraji and M. Yavari, "Minimum Detectable Capacitance in Capacitive Readout
Circuits", sections II and III (eqs. 1 to 13). Maucap architecture, section Budgets (Noise);
Maucap design review, R2, R4, R10.

## Conventions

- S_no is the OTA's differential input-referred white noise, one-sided, V^2/Hz, including
  chop_in's R_on (8 kT R_on for its two switches); eq. 13: S_no = 16 kT lambda / (3 g_m),
  g_m per input device.
- The series (eqs. 3, 8, 10) sum all integers n (and odd k) of a one-sided density and give the
  one-sided output density. Check: one sample of S_no/(1 + (f/f_c)^2) has variance
  S_no pi f_c / 2; held for T_s its one-sided density is 2 sigma^2 T_s = pi f_c T_s S_no, which
  is what sum_n S_in(n/T_s) = S_no pi f_c T_s coth(pi f_c T_s) tends to.
- Every form returns input-referred variance inside BW (the low-frequency density times BW, as
  the paper integrates its closed forms; the hold's sinc^2 is 1 within 1.3e-5 at BW T_s = 1/500).
  Resolution: Delta C = C_tot / vex * sqrt(variance), C_tot = C_A / beta.
- Caps per side; differential noise in S_no; per-side switch charges add in power.

## Formulas settled on

| Form | Closed form (variance in BW) | Series |
|---|---|---|
| CDS, eq. 7 | BW 2 pi f_c T_s S_no tanh(pi f_c T_s / 2) | eq. 3 with eq. 5 |
| chopping, eq. 9 | S_no BW (1 - (2/pi)(f_chop/f_c) tanh(pi f_c / (2 f_chop))) | eq. 8 |
| combined, eq. 11 corrected | 2 pi f_c T_s S_no [BW (cosh x - cos(pi f_chop T_s))/sinh x - sin^2(pi BW T_s) sin(pi f_chop T_s) sinh x / (2 pi T_s (sinh^2 x + sin^2(pi f_chop T_s)))], x = pi f_c T_s | eq. 10 |
| eq. 11 as printed | the same with 8 f_c T_s S_no / pi in front (kept for its test) | |

Printed typos met (paper, section II.B and II.C):
- eqs. 8 and 10 print beta^2 as a factor; eq. 3 divides by it, and the loop's output noise is
  its input noise over beta. Here beta enters once, through C_tot.
- eq. 10 opens its outer sum with index m and uses n inside: it is n.
- eq. 11 as printed is 4/pi^2 of its own series in variance (2/pi in rms): the factor
  sum over odd k of (2/(pi k))^2 = 1 became 4/pi^2 somewhere; 8/pi times pi^2/4 is 2 pi.
  Chopping white noise leaves it white, so for white noise the series equals the CDS form
  (design review, R4). The budget uses the corrected form.
- `fc_eq12` is eq. 12 as printed; the design's f_c = beta GBW keeps C_in in beta.

Truncation: each series is summed directly to a truncation set from an upper bound on its tail
(Lorentzian tails bounded by S_no (f_c/f)^2; the chopping harmonics by 4/(pi^2 K); a lattice sum
of a Lorentzian by its peak plus its integral), below 0.1 % of the partial sum, and integrated
over [0, BW] by 4-point Gauss-Legendre. Result: the series sit 0.03 to 0.07 % below the closed
forms. The combined form matches its series within 0.1 % for f_c T_s >= 2 and every
f_s/f_chop in {2, 8, 32}; at f_c T_s = 1 and f_s/f_chop = 8 it is 1.4 % off, and at
f_c T_s = 0.5 up to 19 % (the paper's approximations stop holding). Maucap has f_c T_s = 6.

### The held part (R2, R4, R10)

Small model (docstring of `budget/held.py`): A has C_0 = C1 + C_R + C_p to ground, C_A to the
output, C_CDS to B; B has C_in to ground and S_B to the output in ph1. A's charge is frozen when
S_A opens, B's when S_B opens; at S_B's opening the unity loop holds B and the output at the
OTA's noise n1, and S_B leaves a charge dq on B; in ph2 B sits at the OTA's noise w. Charge
conservation on A and B gives, at the output sample,

    C_A v_out = C_tot w - (C_tot - C_A) n1 - (1 + C_x/C_CDS) dq,   C_x = C_0 + C_A,
    C_tot = C_A / beta = C_x + C_in (1 + C_x/C_CDS).

S_A's kT/C and A's reset charge drop out (R2). So:
- ph2 part: one sample w, aliased through the ph2 loop (f_c): half of the corrected combined
  (two-sample) variance, times C_tot/vex. The paper's CDS factor of two counts two samples of
  the same loop; in Maucap the other sample is n1, which is counted here once, in the held part.
- held part, per sample: (C_tot - C_A)^2 S_no (pi/2) bw1 (the unity loop as one pole at its own
  -3 dB bandwidth bw1, A floating) plus 2 kT [C_x (1 + C_x/C_CDS) + C_in (1 + C_x/C_CDS)^2]
  (S_B's kT/C, both sides). With C_A = C_in = 0 this is the architecture's kT C_0 (1 + C_0/C_CDS)
  per side. The loop's suppression of S_B's noise on B below bw1 is left out: an upper bound.
- both are white from sample to sample; in-band share 2 BW T_s = 1/250.
- total: mdc = sqrt(ph2^2 + held^2).

The OTA's sampled noise is S_no times a noise bandwidth g_m/(4 C_L): (4 lambda/3) kT/C_L in each
phase, whatever g_m is. g_m sets GBW, settling and the chopper's share; lambda, C_CDS and the
loads set the noise.

## Sizing table

Made by `build/venv/bin/python -m budget.sizing` (from the repository root):

```
Maucap noise budget, sizing table (made by `python -m budget.sizing`)
Case: C_p = 5 pF per side, 70 C, vex = 0.9 V, T_s = 2 us, f_chop = 62.5 kHz, BW = 1 kHz; C_A = 1 pF, C_R = 2 pF, C1 = C2 = 2 pF, C_0 = 9 pF

| Quantity | Value | Reason |
|---|---|---|
| C_CDS (fixed) | 18 pF | 2 x C_0: S_B's kT/C at kT C_x (1 + C_x/C_CDS); 27 pF gains 2 aF, 9 pF loses 5 aF |
| g_m per input device (fixed) | 0.55 mS | sets GBW (settling) and chop_in's share; the OTA's sampled noise ~ lambda kT/C_L does not depend on it |
| lambda (from the ota bench) | 4.50 | eq. 13 excess factor; the kit's NMOS noise: 2.0 was planned, the total target holds up to S_no = 16 nV/rtHz |
| chop_in R_on per side | 161 ohm | lvt gates at 0.65 V, tt (block limit 500 ohm); 8 kT R_on in S_no |
| S_no incl. chop_in, 70 C | 14.59 nV/rtHz | <= 15 nV/rtHz (OTA first cut) |
| C_in per side (estimate) | 0.30 pF | PMOS pair + chop_in; enters beta |
| ph2 load per output C_L2 | 2.50 pF | 1 pF + CMFB 0.3 + own 0.3 + C_A in series with C_0 |
| GBW with the ph2 load (fixed) | 35.0 MHz | g_m / (2 pi C_L2); >= 25 MHz at ss_hot for >= 12 tau |
| beta (ph2) | 0.0955 | C_A / C_tot, C_tot = C_x + C_in (1 + C_x/C_CDS) |
| C_tot = C_A / beta | 10.47 pF | output-to-capacitance scale |
| f_c = beta GBW (eq. 12) | 3.34 MHz | f_c T_s = 6.7: CDS factor at its limit of two |
| ph1 load per output C_L1 | 15.31 pF | A floating: (C_A + C_CDS) in series with C_0, + C_in + 1.6 pF + the 7.3 pF hold load |
| bw1, ph1 unity loop | 5.72 MHz | g_m / (2 pi C_L1) = 1.7 x f_c; tau 28 ns with A floating (tick 4 only) |
| ph1 load with A held, C_L1h | 28.2 pF | ticks 1-3 after a chop edge: hold load, C_A and C_CDS to A (held at vcm), + 1.6 pF |
| tau, A held | 51 ns | C_L1h / g_m: 7.3 tau from the chop edge to S_A's opening at this g_m; the ph1loop bench prints the measured tau (tau_held_ns) |
| OTA supply current | <= 110 uA | the OTA draws 89 uA (ota bench, tt): 35 uA per input device at gm/Id ~ 16 |

Parts at 70 C and 5 pF (budget.resolution.mdc):
  ph2 aliased       24.6 aF   split <= 27 aF: met
  held at S_B       40.1 aF   split <= 42 aF: met
    OTA, unity loop     29.1 aF
    S_B kT/C, 2 sides   27.6 aF
  total             47.0 aF   target <= 50 aF: met; specification <= 60 aF: met
  stretch (dynamic range >= 80 dB): <= 35 aF, gap +12.0 aF; S_B's kT/C alone is 22.0 aF with C_CDS unbounded, and C_CDS and the hold load are capped by ph1 settling with A held: out of reach at this timing
  largest S_no for <= 50 aF at this f_c and bw1: 16.0 nV/rtHz; for <= 60 aF: 20.4 nV/rtHz

Prediction at tt (27 C, 5 pF), budget_ratio's denominator: 44.0 aF (ph2 23.0, held 37.5: OTA 27.2, S_B 25.8)

The paper's forms at this point (whole technique, both samples through f_c):
  CDS eq. 7 34.8 aF; chopping eq. 9 5.3 aF; combined, corrected 34.8 aF, as printed 22.1 aF

Why the choice works (total aF at 70 C, 5 pF; one knob moved, the rest as fixed):
  C_CDS   9 pF: 51.3 (held 44.9)  18 pF: 47.0 (held 40.1)  27 pF: 45.5 (held 38.3)  36 pF: 44.7 (held 37.3)
  lambda  1.50: 35.7  1.75: 36.8  2.00: 37.8  2.25: 38.8  2.50: 39.8
  g_m     0.30 mS: 46.8 (GBW 19 MHz)  0.40 mS: 46.9 (GBW 25 MHz)  0.50 mS: 47.0 (GBW 32 MHz)  0.60 mS: 47.1 (GBW 38 MHz)  0.70 mS: 47.2 (GBW 45 MHz)
  C_p     0 pF: 29.4  1 pF: 33.1  2 pF: 36.7  3 pF: 40.2  4 pF: 43.7  5 pF: 47.0
  The OTA's sampled noise is S_no x noise bandwidth ~ (4 lambda / 3) kT / C_L in both
  phases: g_m moves GBW and settling, not the white-noise floor.  The held part is
  (C_tot - C_A)^2 times the ph1 sample plus S_B's kT/C, and is the larger one;
  S_B's kT/C sets a floor that only C_CDS and C_x move (see doc/budget.md).
```

Why this choice: C_CDS = 18 pF is 2 x C_0, the top of the architecture's range; 27 pF would gain
1.5 aF for 18 pF more MIM, 9 pF loses 4 aF. g_m = 0.55 mS and lambda = 4.5 are the OTA's, from
its block bench at tt (the first budget had lambda = 2: the kit's NMOS noise factor of about 2.1
made that out of reach); g_m sets GBW (35 MHz with the ph2 load, 25 MHz needed at ss_hot) and
hardly moves the noise. With lambda = 4.5 the OTA's sample held at S_B's opening dominated
(40 aF at 70 C with bw1 = 10.9 MHz), so the ctn puts a hold load of 7.3 pF on each output in ph1
only (C_H, switched out for ph2): bw1 falls to 5.7 MHz and the held OTA part to 29 aF.

### The split (Maucap architecture, section Budgets)

One split, each CDS sample counted once: total <= 50 aF at every corner, the sample held at S_B's
opening <= 42 aF, the ph2 sample <= 27 aF. At 70 C and 5 pF the budget gives 47.0, 40.1 and
24.6 aF: all three met. The budget's tests assert each (tests/test_budget.py).

### ph1 settling with A held

From a chop edge (tick 1) to S_A's opening (end of tick 3) the unity loop settles with A held
at vcm, so the output carries the hold load, C_A and C_CDS to A: C_L1h = 28.2 pF per output and
tau = C_L1h / g_m = 51 ns at the table's g_m, 7.3 tau in the 375 ns. The ph1loop bench prints
this loop's 1/(2 pi f_u) as `tau_held_ns` and the 375 ns over it as `settle_ntau` at every
corner: 57 ns at ss_cold (6.5 tau). The loop's step response is slower than that: S_A's
on-resistance with A's capacitance leaves a tail of 112 ns at ss_cold (62 ns tt, 88 ns ss_hot,
46 ns ff), so 1.5 % of the chop-edge step is left when S_A opens at ss_cold (0.2 % at tt). This
tail was measured with a scratch transient of the ph1loop circuit on the schematic core (1e5 to
1e6 H DC paths), not in a committed bench: the row's deck keeps no transient, which stalls
there. What is left when S_A opens is not frozen: A's charge drops out of the output (held part,
above), and the loop settles on for tick 4 with A floating (tau 38 ns at ss_cold, 3.3 tau), so
about 5e-4 of the chop-edge step is left at S_B's opening, and that step is only the OTA's offset
changing sign. The 18 tau of the first budget counted the A-floating load over the whole 500 ns:
wrong, and dropped.

### The stretch row

The stretch row (dynamic range >= 80 dB on the model) needs about 35 aF at every corner; the
budget gives 47.0 aF at 70 C, a gap of 12 aF. It is out of reach at this timing (Maucap design
review, R17): S_B's kT/C alone is 22 aF at 70 C even with C_CDS unbounded, and C_CDS and the hold
load cannot grow because the ph1 loop must settle its A-held load in the three ticks after the
chop edge within the power limit. The table prints the gap; the row stays unmet and printed.

## Prediction at tt (budget_ratio's denominator)

`budget.design.predict(27)`: 44.0 aF at 27 C and 5 pF (ph2 23.0 aF, held 37.5 aF: OTA
27.2 aF, S_B 25.8 aF), with S_no = 13.6 nV/rtHz, f_c = 3.34 MHz, bw1 = 5.7 MHz. The post
computes the prediction at the run's own temperature.

## The resolution bench's post

`benches/resolution_post.py` (system `python3`, numpy only; the budget imports no scipy). It
reads in `$SIGNOFF_DIR`: `noise_ph2.dat` (`wrdata noise_ph2.dat inoise_spectrum`) and, in
`run.log`, exactly one line each `fc_hz = <number>` and `bw1_hz = <number>`. S_no is the mean
PSD over 1 MHz to 10 MHz (>= 5 points: sweep at >= 10 points a decade), where the ph2 loop's
input-referred density is flat, above the NMOS sinks' 1/f. bw1 must be the ph1
unity loop with A floating and the ph1 hold load switched on (C_L1 = 15.3 pF); with A held
the load is different and bw1 reads wrong. It prints `mdc_af`, `budget_ratio`, `sno_nv`, `ph2_af`, `held_af`, `fc_mhz`, `bw1_mhz`, and
exits 1 with a message on a missing file, a missing or repeated line, an unparsable figure, a
garbled noise file or a missing `$SIGNOFF_DIR`/`$SIGNOFF_TEMP`. vex is the specification's
0.9 V unless `$SIGNOFF_VEX` is set.

## Plot

![mdc against parasitics](mdc_vs_parasitics.png)

Made by `build/venv/bin/python -m budget.plot doc/mdc_vs_parasitics.png`: 70 C, GBW held at
the table's value and f_c following eq. 12 (with C_in) as C_p goes from 0 to 5 pF.

## Trims (sizing, a first pass)

The reference and gain trims (architecture, Trims) are sized from the kit's MIM equation,
ca (w + dw)(l + dw), at its three capacitance corners, read from the kit's parameter files by
`python -m budget.trims` (run on 2026-12-25 at 00:24 UTC, on the working tree of commit 9310bb0).
Every bit is 2^b unit cells of 1 x 1 um, the kit's least MIM (capm.1), which moves -25 % / +31 %
at the corners against -12 % / +12 % for a 20 um plate. C_R per side: two 20.2 um plates and 9
bits (511 units), so that the fixed part stays under 1.875 pF at the high corner and the array
reaches 2.125 pF at the low one (2 pF plus or minus half of the 250 fF of difference); one step is
at most 3.46 fF. C_A per side: one 20.7 um plate and 7 bits (127 units), off units on vcm, from
under 0.985 pF at the high corner to over 1.015 pF at the low one; one step at most 0.35 %.

| Corner | unit fF (x nom) | plate x nom | C_R fixed pF | C_R reach pF | C_A fixed pF | C_A reach pF | gain step % | on A pF (untrimmed) |
|---|---|---|---|---|---|---|---|---|
| nom | 2.645 (1.000) | 1.000 | 1.6565 | 3.0081 | 0.8694 | 1.2054 | 0.265 | 4.213 (+1.213) |
| high | 3.457 (1.307) | 1.125 | 1.8643 | 3.6306 | 0.9783 | 1.4173 | 0.346 | 5.048 (+1.672) |
| low | 1.981 (0.749) | 0.882 | 1.4605 | 2.4729 | 0.7668 | 1.0184 | 0.198 | 3.491 (+0.846) |

Not yet settled: every unit's top plate is on A, so the arrays add 1.2 pF to A at nom and 1.7 pF
at the high corner (last column, against the untrimmed 2 pF C_R and 1 pF C_A at the same
corner). As parasitic on A at 70 C the budget's own estimate moves from 47.0 to 52.5 aF
(`budget.design.predict` with C_p = 6.67 pF), about 12 %, which would take the transistors'
53.7 aF at ss_hot (resolution bench, `.ci/run` of 47f4fe5) to about 60 aF, the specification's
limit. A first trial on the transistors agrees: the resolution bench at ss_hot with the ctn's
netlist edited by hand (not committed) to these sizes, the codes at C_R = 2.00 pF (39 units on)
and C_A = 1.00 pF (6 on), every other unit on vss or vcm, read 1/beta 12.06 against 9.24,
f_c 2.39 against 3.00 MHz and mdc_af 65.4 aF; with an array of 330 units in place of 511 (the
range exactly), 11.44, 2.52 MHz and 63.1 aF (`signoff sim` of 2026-12-25 00:26 UTC, two runs, on
the working tree of 028aaa2; 53.7 aF without the arrays). The post puts the extra capacitance on
A into its fitted C_in, the OTA's side, so part of the rise is the post's attribution; with the
arrays counted in C_0 the budget's ratio gives 60.0 aF (511 units, +1.67 pF) and 57.6 aF (330
units, +1.05 pF) from the 53.7. The trims' design has to win that back (an
array no larger than its range, a larger C_CDS, more OTA current within the power limit), and the
post must take A's capacitance from the netlist, before the arrays are drawn into the ctn.

What the common code buys, on the same hand-edited netlist: the offset bench at C1 = C2 with 0 pF
of parasitics on one summing node and 5 pF on the other (both orders), without mismatch. On
today's ctn: +179.8 / -180.0 fF at ff_hot, -136.9 / +137.0 at ss_hot, -1.06 / +1.06 at tt, as
the review found. With the arrays, each side's code set by hand to bring C_R to 2.00 pF at the
corner's MIM (272, 39 and 130 units on at ff, ss and tt) and C_A to 1.00 pF (118, 6 and 49):
-1.45 / +1.45 fF at ff_hot, -1.22 / +1.22 at ss_hot, -2.23 / +2.23 at tt (`signoff sim` of
2026-12-25 01:10 to 01:17 UTC on the working tree of branch trims at e245b74, whose offset bench
takes cp_p and cp_n; not on main).

## Tests

`build/venv/bin/python -m pytest tests -q`: tests/test_budget.py (known answers: chopping far
below f_c is white; f_c T_s large drives the CDS factor to two; doubling vex halves every part;
eqs. 7, 9 and the corrected combined form equal their series within 1 % on the stated grid and
eq. 11 as printed is 2/pi of its series; R4's 19.8 and 31.1 aF; the held term by hand and its
C_CDS -> infinity limit), tests/test_budget_noisefile.py (every case in tests/cases/noise/),
tests/test_budget_post.py (synthetic run folders), tests/test_trims.py (the kit's MIM at its
corners: R29's -11.8 / +12.4 % for a 22.2 um plate and -25 / +31 % for the 1 um unit; the sizes
meet every aim, one bit fewer or a larger unit misses one; refused kit files).

## Estimates still to replace

C_in = 0.3 pF per side (the capacitance the ph2 loop shows at B: the resolution bench's 1/beta
at B is 10.0), CMFB 0.3 pF and own 0.3 pF per output are first-cut estimates; g_m, lambda and
chop_in's R_on come from the OTA's and the chopper's block benches at tt. When the OTA and CMFB
are drawn, put their figures in `budget/design.py` and rerun the table.
