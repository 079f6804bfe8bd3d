# the kit's set-up, then this folder for the project's own symbols
if {![info exists env(PDK)]} {set env(PDK) sky130A}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
