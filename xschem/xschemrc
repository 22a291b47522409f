# ----------------------------------------------------------------------------
# xschemrc: the kit's settings and this folder's symbols
# ----------------------------------------------------------------------------
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
