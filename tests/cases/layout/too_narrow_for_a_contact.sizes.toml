XMNA = [0.2, 0.13]  # W, L in um
