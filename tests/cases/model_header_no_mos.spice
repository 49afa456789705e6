* a header that loads no MOS corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.option seed=1 klu
.temp 27
.param vdd=1.2
