defparam model.I0_MID     = 10.0e-9;
defparam model.I0_MIDDLE  = 10.0e-9;
