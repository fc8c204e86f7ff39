XMP1 = [0.54, 0.45]  # W, L in um
XMP2 = [0.54, 0.45]
XMP3 = [0.54, 0.45]
XMP4 = [0.54, 0.45]
