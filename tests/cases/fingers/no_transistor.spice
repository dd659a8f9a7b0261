.subckt cell a b g vss
.ends cell
