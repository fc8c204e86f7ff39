path = "fallback"
placement = "cells/crdl_xor2/placement.toml"
reason = "hv PMOS (ThickGateOx, L 0.45 um) that lclayout cannot draw"
ports = "Y A A_N B B_N CK EI EO X X_N VDD VSS"
