[crdl_xor2_1]
id = "d007"
pair = "lv_long"
eo_p = "hv"
restore = "none"
s_clear = "none"
eq_p = "none"

[crdl_xor2_1.sizes]
pass = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
pair = { model = "sg13_lv_pmos", w = 0.5, l = 0.3 }
eq = { model = "sg13_lv_nmos", w = 0.9, l = 0.13 }
sense = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
tail = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
eo_p = { model = "sg13_hv_pmos", w = 0.3, l = 0.45 }
eo_n = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
eo_hold = { model = "sg13_lv_nmos", w = 0.5, l = 0.13 }
restore = "none"
header = "nothing"
s_clear = "none"
eq_p = "none"
ck_inv_n = "none"
ck_inv_p = "none"
