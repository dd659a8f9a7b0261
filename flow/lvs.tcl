# Netgen LVS of the extracted layout against the final netlist: netgen -batch source flow/lvs.tcl,
# with MAUCAP_LAYOUT_SPICE, MAUCAP_V, MAUCAP_CELLS_SPICE, MAUCAP_SETUP and MAUCAP_REPORT set.
set layout [readnet spice $::env(MAUCAP_LAYOUT_SPICE)]
set netlist [readnet spice $::env(MAUCAP_CELLS_SPICE)]
readnet verilog $::env(MAUCAP_V) $netlist
lvs "$layout sequencer" "$netlist sequencer" $::env(MAUCAP_SETUP) $::env(MAUCAP_REPORT) -json
