"""yacrdl: charge-recycling differential logic cells for IHP SG13G2."""
