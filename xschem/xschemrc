# The kit's set-up first, then the project's own symbols
# The kit's file reads env(PWD). Without it the source fails silently, the rest of this file is skipped and
# lna_bias goes missing from the netlists. An empty environment (env -i) has no PWD, so we set it here.
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [pwd]
