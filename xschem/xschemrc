# Maucap's xschem set-up: the kit's sky130 set-up, then this folder for the project's leaf blocks.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
