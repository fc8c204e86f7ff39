"""Layout paths: the klayout.db generator (fallback) and, later, lclayout."""
