# Rickl xschem setup

# Load the sky130 kit settings
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
