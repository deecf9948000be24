* Wire pieces, coupling between the pair and number formats
.subckt rc OUTP OUTN VSS
Rw0 OUTP OUTP__1 12.4
Rw1 OUTP OUTP__label2xt0 8.1
Rw2 OUTN OUTN__1 12.4
Cw0 OUTP VSS 10f
Cw1 OUTP__1 VSS 0.02p
Cw2 OUTP__label2xt0 VSS 5e-15 $ **FLOATING
Cw3 OUTP OUTN 3fF
Cw4 OUTP OUTP__1 50f
Cw5 OUTPB VSS 7f
Cw6 OUTN__1 VSS
+ 16.5f m=2
Cw7 OUTN VSS 1.5F
.ends rc
