* ==============================================================================
* terminations.spice    source impedance and next-stage load of the pins
* ==============================================================================

* ------------------------------------------------------------------------------
* Source impedance of the upstream amplifier
* ------------------------------------------------------------------------------

rsrc_p inp 0 1g
rsrc_n inn 0 1g
csrc_p inp 0 1p
csrc_n inn 0 1p

* ------------------------------------------------------------------------------
* Next stage: 10 kOhm to 0.9 V with 2 pF, sensed by zero-volt sources
* ------------------------------------------------------------------------------

vnext    next 0 0.9
vsense_p next load_p 0
vsense_n next load_n 0
rload_p  load_p outp 10k noisy=0
rload_n  load_n outn 10k noisy=0
cload_p  outp 0 2p
cload_n  outn 0 2p
