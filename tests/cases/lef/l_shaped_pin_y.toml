[metal1]
y = [[855, 610, 1085, 3175], [855, 610, 1300, 900], [600, 2900, 1085, 3175]]
obs = []

[metal2]
obs = []

[via1]
obs = []
