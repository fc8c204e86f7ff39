[prboundary]
outline = [[0, 0, 1500, 3780]]
