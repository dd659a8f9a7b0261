# Magic extraction of the final GDS for LVS: magic -dnull -noconsole -rcfile sky130A.magicrc flow/extract.tcl,
# run in the folder that receives sequencer.spice, with MAUCAP_GDS set.
if {![info exists ::env(MAUCAP_GDS)] || ![file readable $::env(MAUCAP_GDS)]} {
  puts stderr "extract.tcl: MAUCAP_GDS is not set or not readable"
  exit 1
}
gds read $::env(MAUCAP_GDS)
load sequencer
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o sequencer.spice
quit -noprompt
