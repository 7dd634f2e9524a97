read_db $::env(ENGINE_ODB)
check_antennas
