# xschem setup for maglatchlib

# Load the kit's setup for this kit whatever PDK the shell names, since the
# kit's file sources per-kit menus from PDK_ROOT/PDK.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Find the project's own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
