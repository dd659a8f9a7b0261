.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=one pd=4 as=2 ps=8 w=4 l=1
.ends cell
