cell = "other"

[activ]
area = [[0, 0, 480, 3780]]
