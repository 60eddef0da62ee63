* design constants shared by the testbenches
* typical-corner VREF at 27 C after calibration, extracted core, from the mc bench at typical
.param vref_nominal = 2.3572
