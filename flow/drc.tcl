# ==============================================================================
# drc.tcl    Detailed router's rule check on the final layout
# ==============================================================================
read_db $::env(DRC_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
