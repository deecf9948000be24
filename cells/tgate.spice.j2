* Transmission-gate switch at the input switch's size
.subckt tgate A B CLK CLKB VDD VSS
XMN A CLK B VSS sg13_hv_nmos w={{ tgate.input.w_n_um }}u l={{ tgate.input.l_n_um }}u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w={{ tgate.input.w_p_um }}u l={{ tgate.input.l_p_um }}u ng=1 m=1
.ends tgate
