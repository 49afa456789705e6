* two lines and a shield, extracted
.subckt word ml ref VSS
C0 ml ref 0.4f
C1 ref ml 2.5e-16
C2 ml VSS 12f
C3 ref VSS 11.5f
.ends
