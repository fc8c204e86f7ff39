# A copy of cells/crdl_xor2/space.toml for the loop's tests, every range at the row's limit.
# Sizing space of crdl_xor2 for `yacrdl loop`. W and L in um, drawn on a 0.01 um grid.
# Each range lies inside the row template's limits for a single finger: W from 0.3 um (one contact)
# to 0.96 um (NMOS), or 0.535 um (PMOS: every PMOS shares one row, and where an option puts a
# thick-oxide device in it, the row's window beside that device is 0.535 um; DR-21), and L from 0.13 um
# (0.4 um for sg13_hv_pmos). The loop refuses a range past them.
# An option with model "none" leaves its group's devices out; a group with `with = G` is drawn only
# where group G is not left out.

seed = 1
n = 36            # points drawn, a count, taken in turn from each combination of the device options
k = 18            # points taken through layout: the best of each combination first, then the best left

# CK phases the cell is to claim, shortest and longest (DR-15); the benches run at both ends.
ck_high_ns = [2.5, 50]
ck_low_ns = [2.5, 50]

# Loads of the chain-state bench; they must equal benches/chain_state.toml, which signoff's precharge
# deck is written from, so that the loop and signoff judge the same circuit.
[loads]
out_ff = 5        # X and X_N
eo_ff = 2

[choice]
rule = "least_delay"             # least energy per evaluation times stage delay at typ, on the front
tie_break = ["area", "draw"]      # then the smaller cell, then the earlier draw
reason = "energy times delay weighs the two figures the datapath team trades equally, and area only separates points that tie on both"

# GROUPS, in the hand CDL's order
[group.pass]
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

# The pair's two ways to raise its threshold: a longer thin-oxide PMOS, or the thick-oxide PMOS.
[group.pair.lv_long]
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.18, 0.6]

[group.pair.hv]
model = "sg13_hv_pmos"
w = [0.3, 0.535]
l = [0.4, 0.6]

[group.eq]
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

[group.sense]
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

[group.tail]
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

# MP3/MP4 must not pull EO up while X and X_N sit at the precharge level (DR-1).
[group.eo_p.lv]
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.13, 0.13]

[group.eo_p.lv_long]
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.18, 0.6]

[group.eo_p.hv]
model = "sg13_hv_pmos"
w = [0.3, 0.535]
l = [0.4, 0.6]

[group.eo_n]
model = "sg13_lv_nmos"
w = [0.3, 0.6]
l = [0.13, 0.13]

[group.eo_hold]
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

# The restore: none (the pair alone restores the rising output), or MP5/MP6, a thin-oxide cross-coupled
# pair fed through the header MP7A/MP7B, whose gate is CK (plan, section 1, gated restore).
[group.restore.none]
model = "none"

[group.restore.gated]
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.13, 0.13]

# MP7A/MP7B, two devices that share S, each inside the row's window (DR-21); W is per device.
[group.header]
with = "restore"
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.13, 0.13]

# MN8 empties S while CK is high (DR-24); the loop measures it against a wider MN1 (group eq).
[group.s_clear]
with = "restore"

[group.s_clear.none]
model = "none"

[group.s_clear.nmos]
model = "sg13_lv_nmos"
w = [0.3, 0.6]
l = [0.13, 0.13]

# MP8, a PMOS beside MN1 on CKB, and its CK inverter MN9/MP9.
[group.eq_p.none]
model = "none"

[group.eq_p.lv]
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.13, 0.13]

[group.ck_inv_n]
with = "eq_p"
model = "sg13_lv_nmos"
w = [0.3, 0.96]
l = [0.13, 0.13]

[group.ck_inv_p]
with = "eq_p"
model = "sg13_lv_pmos"
w = [0.3, 0.535]
l = [0.13, 0.13]
