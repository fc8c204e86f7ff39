[labels.metal1]
Y = [[970, 2000], [450, 1600]]
