* two fingers of one pair device, the second turned; a lone switch; a MIM; wiring
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=12 w=4 l=1
X2 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 a vss 1.5e-15
.ends cell
