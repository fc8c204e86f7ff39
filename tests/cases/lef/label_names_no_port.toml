[labels.metal1]
n1 = [[450, 2500]]
