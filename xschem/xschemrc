# xschem set-up for the khn_biquad leaf cells: the kit's own rc file, then this folder.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [file dirname [info script]]/../build/netlists
