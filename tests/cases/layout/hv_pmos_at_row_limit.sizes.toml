XMP1 = [0.535, 0.45]  # W, L in um
XMP2 = [0.535, 0.45]
XMP3 = [0.535, 0.45]
XMP4 = [0.535, 0.45]
