# ----------------------------------------------------------------------------
# timing.tcl  worst routed slack at one Liberty corner
# ----------------------------------------------------------------------------
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db   $::env(TIMING_RESULTS)/6_final.odb
read_sdc  $::env(TIMING_RESULTS)/6_final.sdc
read_spef $::env(TIMING_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
