* Transmission-gate switch for the nodes near the common mode
.subckt tgate_cm A B CLK CLKB VDD VSS
XMN A CLK B VSS sg13_hv_nmos w={{ tgate.common.w_n_um }}u l={{ tgate.common.l_n_um }}u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w={{ tgate.common.w_p_um }}u l={{ tgate.common.l_p_um }}u ng=1 m=1
.ends tgate_cm
