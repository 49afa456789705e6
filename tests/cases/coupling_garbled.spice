* a capacitor with no value
.subckt word ml ref VSS
C0 ml ref
C1 ml VSS 12f
.ends
