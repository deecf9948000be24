* Pairs either side of the 5 % goal
.subckt goal AP AN BP BN VSS
C1 AP VSS 60f
C2 AP BP 40f
C3 AN VSS 104.99f
C4 BP VSS 60f
C5 BN VSS 105.01f
.ends goal
