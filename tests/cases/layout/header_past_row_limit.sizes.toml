XMP7A = [0.54, 0.13]  # W, L in um
XMP7B = [0.54, 0.13]
