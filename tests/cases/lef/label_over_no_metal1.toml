[labels.metal1]
A = [[450, 1680], [1300, 1000]]
