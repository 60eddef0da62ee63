# kit setup, less the schematic's simulation-only self-heating switch
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
property "-circuit2 npn13G2" delete selft
