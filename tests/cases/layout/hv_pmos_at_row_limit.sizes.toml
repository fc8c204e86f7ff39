XMP1 = [0.55, 0.45]  # W, L in um
XMP2 = [0.55, 0.45]
XMP3 = [0.55, 0.45]
XMP4 = [0.55, 0.45]
