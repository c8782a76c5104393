# kit setup
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project schematics
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
