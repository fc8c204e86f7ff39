cell = "crdl_t"

[pins]
A = "INPUT"
Y = "OUTPUT"
VDD = "POWER"
VSS = "GROUND"

[prboundary]
outline = [[0, 0, 1440, 3780]]

[metal1]
rails = [[0, -220, 1440, 220], [0, 3560, 1440, 4000]]
vss = [[330, -220, 590, 1210]]
a = [[310, 1520, 625, 1850]]
y = [[855, 610, 1085, 3175]]
obs = [[330, 2200, 590, 3300]]

[metal2]
obs = [[200, 2500, 1300, 2700]]

[via1]
obs = [[365, 2505, 555, 2695]]

[labels.metal1]
VSS = [[700, 0]]
VDD = [[700, 3780]]
A = [[450, 1680]]
Y = [[970, 2000]]
