* n+ tap ring in an nwell around an empty box

.subckt ring_pfet vdd
.ends ring_pfet
