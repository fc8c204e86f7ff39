# Settings of the chain-state decks that yacrdl.bench writes (the loop's bench and signoff's precharge bench)

passes = 0            # runs of the transient per phase end; each sets the drivers' input level to the last one's mean precharge level
settle_mv = 5         # the last pass's level may differ from the level it was given by at most this much
step_ps = 20          # largest time step of the transient
warmup = 2            # periods before the first vector

# LOADS, on the cell under test and on every driver
out_ff = 5            # X and X_N
eo_ff = 2

# STIMULUS, from the start of the CK edge
ck_edge_ps = 30
input_delay_ps = 50   # the drivers' own inputs leave the precharge level
input_ramp_ps = 100
ei_delay_ps = 150     # the drivers' EI rises
ei_edge_ps = 30
