[crdl_xor2_1]
id = "d007"
pair = "lv_long"
eo_p = "hv"
restore = "gated"
s_clear = "none"
eq_p = "lv"

[crdl_xor2_1.sizes]
pass = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
pair = { model = "sg13_lv_pmos", w = 0.5, l = 0.3 }
eq = { model = "sg13_lv_nmos", w = 0.9, l = 0.13 }
sense = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
tail = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
eo_p = { model = "sg13_hv_pmos", w = 0.3, l = 0.45 }
eo_n = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
eo_hold = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
restore = { model = "sg13_lv_pmos", w = 0.4, l = 0.13 }
header = { model = "sg13_lv_pmos", w = 0.35, l = 0.13 }
s_clear = "none"
eq_p = { model = "sg13_lv_pmos", w = 0.32, l = 0.13 }
ck_inv_n = { model = "sg13_lv_nmos", w = 0.31, l = 0.13 }
ck_inv_p = { model = "sg13_lv_pmos", w = 0.33, l = 0.13 }
