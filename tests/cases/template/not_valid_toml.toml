height = = 3
