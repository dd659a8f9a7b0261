* The 8 MHz master clock for the sequencer: rising edges at (k + 1/2) ticks, 5 ns edges
.param tick=125n
vclk clk_a 0 pulse(0 {vdd} {tick/2} 5n 5n {tick/2 - 5n} {tick})
