* tb_detector_models (test case: the supply line only)
Vsup vdd 0 1.80
