defparam model.I0_MID     = 10.0e-9;
defparam model.C_NUT_A    = 1.59.15e-12;
