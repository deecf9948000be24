* A capacitor with no value
.subckt short OUTP OUTN VSS
Cw0 OUTP VSS 41.2f
Cw1 OUTN VSS
Cw2 OUTN OUTP 1.3f
.ends short
