[crdl_xor2_2]
high_ns = [10, 50]
low_ns = [10, 50]
