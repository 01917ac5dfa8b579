# Project xschem setup

# Read the IHP kit's setup, because the machine's default kit may be another one
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Add the project's cells
set OURSQ_ROOT [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$OURSQ_ROOT/cells
set netlist_dir $OURSQ_ROOT/build/xschem
