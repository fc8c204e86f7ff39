seed = 1
words = [[1, 2, 3], [3, 0, 2], [0, 1, 1]]
clock = "clk"
reset = "rst_n"
inputs = ["a", "b", "c"]
outputs = ["y", "y_n"]
width = 2
period_ns = 10
high_ns = 5
clock_edge_ps = 100
input_edge_ps = 100
input_delay_ns = 1
reset_release_ns = 5
read_after_ns = 4
output_ff = 5
step_ps = 20
bit = 0
capture = ["bit_[{bit}].reg_y", "bit_[{bit}].reg_y_n"]
stage = "bit_[{bit}].rank_2"

[hazard]
cell = "toy_crdl_1"
ck_fall_ns = 5
low_ns = 5
b_delay_ps = 100
a_after_b_ns = 1
out_ff = 5
eo_ff = 2
