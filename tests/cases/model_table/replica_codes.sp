* Codes of a replica deck's level figures, for the table generator tests
.param zq_up_code = {rscale > 1.1 ? 24 : (rscale < 0.9 ? 5 : 13)}
.param zq_down_code = {rscale > 1.1 ? 22 : (rscale < 0.9 ? 6 : 12)}
.param dac_msb_code = 40
.param dac_lsb_code = 43
