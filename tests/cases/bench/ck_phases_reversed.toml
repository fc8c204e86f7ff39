[crdl_xor2_1]
high_ns = [50, 10]
low_ns = [10, 50]
