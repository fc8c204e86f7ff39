XMP7A = [0.535, 0.13]  # W, L in um
XMP7B = [0.535, 0.13]
