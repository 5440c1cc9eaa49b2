[[substitution]]
device = "test_esd_nfet"
condition = "w <= 17.495"
replacement = "test_nfet"
reason = "The esd model is binned only from W = 17.495 um."
