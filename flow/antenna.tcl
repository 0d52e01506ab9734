# Antenna check of the routed sequencer
read_db $::env(FLOW_ODB)
check_antennas
