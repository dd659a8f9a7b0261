* The sequencer's inputs: the 8 MHz master clock, rising edges at (k + 1/2) ticks, 5 ns edges, and
* rst_n, released at trel (the including deck sets it)
.param tick=125n
vclk clk_a 0 pulse(0 {vdd} {tick/2} 5n 5n {tick/2 - 5n} {tick})
vrst rst_a 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
