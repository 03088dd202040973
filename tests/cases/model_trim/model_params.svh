// As model_known, with a trim step of 0.1: code 7 gives 1.3 kHz, code 1 0.7 kHz
defparam model.I0_MID     = 10.0e-9;
defparam model.TRIM_STEP  = 0.1;
defparam model.C_NUT_A    = 1.5915494e-12;
defparam model.C_NUT_Y    = 1.5915494e-12;
defparam model.LIFT_NUT_A = 1.0e-18;
defparam model.LIFT_NUT_Y = 1.0e-18;
defparam model.FEEDBACK   = 1.0;
defparam model.LEAK       = 0.0;
defparam model.DAMPING    = 1.41421356;
