[crdl_xor2_1]
high_ns = [10, 50
low_ns = [10, 50]
