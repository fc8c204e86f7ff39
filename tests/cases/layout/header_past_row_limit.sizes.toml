XMP7A = [0.555, 0.13]  # W, L in um
XMP7B = [0.555, 0.13]
