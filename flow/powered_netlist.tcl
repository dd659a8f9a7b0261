# The final netlist with its supply pins, for LVS: openroad -exit flow/powered_netlist.tcl, with MAUCAP_ODB and MAUCAP_V set.
read_db $::env(MAUCAP_ODB)
write_verilog -include_pwr_gnd $::env(MAUCAP_V)
