[prboundary]
outline = [[0, 0, 1440, 3900]]
