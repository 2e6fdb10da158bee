# the kit's setup, then our own symbols

# The kit's file builds its paths from $PDK, which this machine sets to another kit.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
