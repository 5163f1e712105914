read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
