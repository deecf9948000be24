* Switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS

* Sense capacitors, top plates on the control node
XCCP CMC OUTP cap_cmim w={{ cmfb.sense.w_um }}u l={{ cmfb.sense.l_um }}u m=1
XCCN CMC OUTN cap_cmim w={{ cmfb.sense.w_um }}u l={{ cmfb.sense.l_um }}u m=1

* Switched capacitors, across the outputs in P1 and refreshed to VCM - VCMB in P2
XCSP SPC SPO cap_cmim w={{ cmfb.switched.w_um }}u l={{ cmfb.switched.l_um }}u m=1
XCSN SNC SNO cap_cmim w={{ cmfb.switched.w_um }}u l={{ cmfb.switched.l_um }}u m=1
XS1P OUTP SPO P1 P1B VDD VSS tgate_cm
XS2P SPC CMC P1 P1B VDD VSS tgate_cm
XS3P SPO VCM P2 P2B VDD VSS tgate_cm
XS4P SPC VCMB P2 P2B VDD VSS tgate_cm
XS1N OUTN SNO P1 P1B VDD VSS tgate_cm
XS2N SNC CMC P1 P1B VDD VSS tgate_cm
XS3N SNO VCM P2 P2B VDD VSS tgate_cm
XS4N SNC VCMB P2 P2B VDD VSS tgate_cm
.ends cmfb
