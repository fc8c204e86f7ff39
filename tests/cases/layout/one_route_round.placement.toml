nmos = ["XMN2", "XMNA", "XMND", "XMNC", "XMNB", "XMN1", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN8", "XMN9"]
pmos = ["XMP2", "XMP4", "XMP3", "XMP1", "XMP5", "XMP6", "XMP7A", "XMP7B", "XMP9", "XMP8"]
optional = ["XMP5", "XMP6", "XMP7A", "XMP7B", "XMN8", "XMP8", "XMN9", "XMP9"]
route_rounds = 1
