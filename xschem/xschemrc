# xschem setup for maglatchlib

# Load the kit's setup
# The kit's file sources its menus from PDK_ROOT/PDK, so PDK is set to this
# kit first, whatever the shell holds.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Find the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
