// As model_known, with a trim step of 0.1: code 7 gives 1.3 kHz, code 1 0.7 kHz
defparam cutoff_tb.model.I0_MID     = 10.0e-9;
defparam cutoff_tb.model.TRIM_STEP  = 0.1;
defparam cutoff_tb.model.C_NUT_A    = 1.5915494e-12;
defparam cutoff_tb.model.C_NUT_Y    = 1.5915494e-12;
defparam cutoff_tb.model.LIFT_NUT_A = 1.0e-18;
defparam cutoff_tb.model.LIFT_NUT_Y = 1.0e-18;
defparam cutoff_tb.model.FEEDBACK   = 1.0;
defparam cutoff_tb.model.LEAK       = 0.0;
defparam cutoff_tb.model.DAMPING    = 1.41421356;
