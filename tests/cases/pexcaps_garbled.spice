* A capacitor value that is no number
.subckt garbled OUTP OUTN VSS
Cw0 OUTP VSS 41.2f
Cw1 OUTN VSS 40.9.1f
.ends garbled
