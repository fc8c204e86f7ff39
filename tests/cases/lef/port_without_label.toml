[pins]
B = "INPUT"
