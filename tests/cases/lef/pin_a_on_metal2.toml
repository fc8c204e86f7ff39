[labels.metal1]
A = []

[labels.metal2]
A = [[700, 2600]]
