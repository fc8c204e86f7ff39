[crdl_xor2_1]
slews_ns = [0.02, 0.08]
loads_pf = [0.001, 0.003]
energy_load_pf = 0.002
max_step_ps = 10
specify_point = [1, 0]

[crdl_xor2_1.function]
X = "(A&B_N)|(A_N&B)"
X_N = "(A&B)|(A_N&B_N)"
EO = "!CK&(B|B_N)"

[crdl_xor2_1.x_function]
X = "CK|(!B&!B_N)"
X_N = "CK|(!B&!B_N)"

[crdl_xor2_1.leakage]
states = ["CK=1"]
hold_steps = 2
