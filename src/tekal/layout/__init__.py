"""Layout generators that write Magic Tcl for IHP SG13G2."""
