[[substitution]]
device = "test_esd_nfet"
condition = "nf < 2"
replacement = "test_nfet"
reason = "The esd model is binned only from W = 17.495 um."
