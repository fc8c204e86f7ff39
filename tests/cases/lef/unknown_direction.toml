[pins]
A = "IN"
