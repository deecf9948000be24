* Unit MIM capacitor
.subckt capunit TOP BOT
XC1 TOP BOT cap_cmim w={{ capunit.unit.w_um }}u l={{ capunit.unit.l_um }}u m=1
.ends capunit
