# Rickl xschem setup

# Load the sky130 kit settings
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Put the folder of a generated schematic first, so that its generated symbols win over committed copies
if {[info exists env(RICKL_SCHEMATIC_DIR)]} {
  set XSCHEM_LIBRARY_PATH $env(RICKL_SCHEMATIC_DIR):$XSCHEM_LIBRARY_PATH
}
