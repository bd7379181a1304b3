# Cavot trim antenna check

read_db $::env(ANTENNA_ODB)
check_antennas -report_file $::env(ANTENNA_REPORT)
