[prboundary]
outline = []
