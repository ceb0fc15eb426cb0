# thistle-gain xschem set-up: the kit's rc, our symbols, and the one source of device sizes.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
source [file join [file dirname [file dirname [file normalize [info script]]]] design sizes.tcl]
