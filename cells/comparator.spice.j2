* Preamplifier and dynamic latch
.subckt comparator INP INN CLK D DB IBIAS PD VDD VSS
XPRE INP INN LP LN IBIAS PD VDD VSS preamp
XLAT LP LN CLK D DB PD VDD VSS latch
.ends comparator
