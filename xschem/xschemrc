# the kit's rc picks its folder from PDK, which may name another kit on this machine
set env(PDK) ihp-sg13g2

# the kit's rc reads PWD, which a shell started with env -i does not export
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# project cells go first, so a user library never shadows them
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH
