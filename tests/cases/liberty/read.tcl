# -----------------------------------------------------------------------------
# read.tcl: OpenSTA read of one written library
# -----------------------------------------------------------------------------

sta::set_pocv_mode normal
read_liberty $env(URVARY_LIB)
puts "read done"
