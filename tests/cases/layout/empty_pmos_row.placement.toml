nmos = ["XMN2", "XMNA", "XMND", "XMNC", "XMNB", "XMN1", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN8", "XMN9"]
pmos = []
optional = ["XMP5", "XMP6", "XMP7A", "XMP7B", "XMN8", "XMP8", "XMN9", "XMP9"]
route_rounds = 40
