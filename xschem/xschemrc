# GUSMIR's xschem set-up: the sky130A kit's, and this folder for the leaf and channel symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
