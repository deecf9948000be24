* Ideal integrator for the ratio bench: known capacitors, ideal switches and amplifiers, the integrator's ports
* C_in {{ c_in_ff }} fF, C_ref {{ c_ref_p_ff }} fF (P) and {{ c_ref_n_ff }} fF (N), C_int {{ c_int_ff }} fF{{ ", references swapped between the sides" if swapped else "" }}
.model ideal_switch sw vt={vdd / 2} ron=10 roff=1e12
.subckt integrator INP INN REFPP REFPN REFNP VCM OUTP OUTN INTP INTN SUMP SUMN CMC VCMB IBIAS PD PARK PARKB
+ P1 P1B P2 P2B P1E P1EB P2E P2EB S1 S1B S2 S2B VDD VSS

* Capacitors
CINP BP AP {{ c_in_ff }}f
CREFP RSP RP {{ c_ref_p_ff }}f
CINTP SUMP INTP {{ c_int_ff }}f
CINN BN AN {{ c_in_ff }}f
CREFN RSN RN {{ c_ref_n_ff }}f
CINTN SUMN INTN {{ c_int_ff }}f

* Input capacitors, input plates crossed, summing-side plates on the early phases
SIP1 INP AP P1 VSS ideal_switch
SIP2 INN AP P2 VSS ideal_switch
SIN1 INN AN P1 VSS ideal_switch
SIN2 INP AN P2 VSS ideal_switch
SBP1 BP VCM P1E VSS ideal_switch
SBP2 BP SUMP P2E VSS ideal_switch
SBN1 BN VCM P1E VSS ideal_switch
SBN2 BN SUMN P2E VSS ideal_switch

* Reference capacitors{{ ": each side takes the other side's references, which add charge of the input's sign" if swapped else "" }}
SRP1 RP VCM P1 VSS ideal_switch
SRP2 {{ "VSS" if swapped else "REFPP" }} RP S1 VSS ideal_switch
SRP3 {{ "REFNP" if swapped else "REFPN" }} RP S2 VSS ideal_switch
SRN1 RN VCM P1 VSS ideal_switch
SRN2 {{ "REFPP" if swapped else "VSS" }} RN S1 VSS ideal_switch
SRN3 {{ "REFPN" if swapped else "REFNP" }} RN S2 VSS ideal_switch
SSP1 RSP VCM P1E VSS ideal_switch
SSP2 RSP SUMP P2E VSS ideal_switch
SSN1 RSN VCM P1E VSS ideal_switch
SSN2 RSN SUMN P2E VSS ideal_switch

* Amplifiers: SUMP lowers OUTP, about VCM
EOTAP OUTP VCM VCM SUMP 1e5
EOTAN OUTN VCM VCM SUMN 1e5

* Parking: the summing nodes at VCM, so C_int starts empty
SKSP SUMP VCM PARK VSS ideal_switch
SKSN SUMN VCM PARK VSS ideal_switch

* DC paths for the pins that the ideal parts leave unused
RCMC CMC VSS 1meg
RVCMB VCMB VSS 1meg
RIBIAS IBIAS VSS 100k
.ends integrator
