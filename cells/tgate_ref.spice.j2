* Transmission-gate switch at the reference switch's size
.subckt tgate_ref A B CLK CLKB VDD VSS
XMN A CLK B VSS sg13_hv_nmos w={{ tgate.reference.w_n_um }}u l={{ tgate.reference.l_n_um }}u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w={{ tgate.reference.w_p_um }}u l={{ tgate.reference.l_p_um }}u ng=1 m=1
.ends tgate_ref
