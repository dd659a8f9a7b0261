# Noise data cases for budget.noisefile

Written for the project (not taken from elsewhere). Each `.dat` is what ngspice
`wrdata FILE inoise_spectrum` writes: pairs of frequency (Hz) and input-referred noise
(V/rtHz), 1 kHz to 100 MHz at 10 points a decade, 10 nV/rtHz white with a 30 kHz 1/f corner.

- `good*.dat` must be read: one vector; two vectors (second pair's frequencies equal the first);
  a header line of vector names (`set wr_vecnames`).
- every other `.dat` holds one fault and must be refused: empty, blank lines only, a missing
  column, an odd column count, text inside a number, a word for a number, nan, inf, negative
  frequency, zero frequency, unsorted frequencies, a repeated frequency, negative noise, and a
  second frequency column that differs from the first.
