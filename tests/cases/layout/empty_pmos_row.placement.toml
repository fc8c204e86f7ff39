nmos = ["XMN2", "XMNA", "XMND", "XMNC", "XMNB", "XMN1", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7"]
pmos = []
route_rounds = 40
