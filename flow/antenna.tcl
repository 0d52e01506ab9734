# Antenna check of the routed logic
read_db $::env(FLOW_ODB)
check_antennas
