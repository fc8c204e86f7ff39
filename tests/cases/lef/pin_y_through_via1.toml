# Y's Metal1 column reaches the Metal2 strip through a second Via1: the strip joins PIN Y, and the Metal1
# under the first Via1 stays OBS.
[metal1]
y = [[855, 610, 1085, 3175]]

[via1]
y = [[885, 2505, 1075, 2695]]
