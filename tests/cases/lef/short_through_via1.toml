[metal2]
obs = []
bridge = [[310, 1600, 1085, 1800]]

[via1]
obs = []
bridge = [[350, 1620, 540, 1780], [870, 1620, 1060, 1780]]
