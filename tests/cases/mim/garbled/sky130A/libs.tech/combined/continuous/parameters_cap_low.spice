* garbled values
.param sw_cap_mim_ca = {two+corner_factor*0.0}
.param sw_cap_mim_dw = {1.5e-07+corner_factor*x}
