# Values put in place of [gate_pitch.thick] contacted_gap by tests/test_dense.py; each must fail.
not_a_number = '"0.38"'
zero = "0.0"
past_any_cell = "9.0"
boolean = "true"
