* closed_nfet drawn with a device that is neither a counted kit device nor a subcircuit here

.subckt closed_nfet d g s vss
XM1 d g s vss nokit_nfet w=1 l=0.5 nf=1
.ends closed_nfet
