* Codes of a driver deck, for the table generator tests
.param zq_up=13 zq_down=13 dac_msb=40 dac_lsb=43
