* the amplifier's inner nets and the lines, extracted
.subckt word ml xsa_ref xsa_dm xsa_dr xsa_om xsa_orr VSS VDD
Cw0 xsa_dm xsa_dr 0.5f
Cw1 xsa_dm VSS 1.2f
Cw2 xsa_dr VSS 1.1f
Cw3 xsa_om xsa_orr 0.3f
Cw4 xsa_om VDD 1.4f
Cw5 xsa_orr VDD 1.5e-15
Cw6 ml VSS 10f
Cw7 ml xsa_ref 0.6f
Cw8 xsa_ref VSS 18f
Cw9 ml xsa_dm 0.1f
.ends
