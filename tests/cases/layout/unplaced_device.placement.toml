nmos = ["XMN2", "XMNA", "XMND", "XMNC", "XMNB", "XMN1", "XMN3", "XMN4", "XMN5", "XMN6"]
pmos = ["XMP2", "XMP4", "XMP3", "XMP1"]
route_rounds = 40
