# kit setup, then this folder at the end of the search path
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# batch netlisting needs no waveform viewer port, and parallel runs would compete for it
set bespice_listen_port {}
