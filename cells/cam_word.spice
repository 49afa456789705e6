.subckt cam_word BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 WL PRE SRST LAT SLEN EMP MATCH VDD VSS
* CELLS
xc0 BL0 BLB0 WL SL0 SLB0 ml VDD VSS cam_cell
xc1 BL1 BLB1 WL SL1 SLB1 ml VDD VSS cam_cell
xc2 BL2 BLB2 WL SL2 SLB2 ml VDD VSS cam_cell
xc3 BL3 BLB3 WL SL3 SLB3 ml VDD VSS cam_cell
xc4 BL4 BLB4 WL SL4 SLB4 ml VDD VSS cam_cell
xc5 BL5 BLB5 WL SL5 SLB5 ml VDD VSS cam_cell
xc6 BL6 BLB6 WL SL6 SLB6 ml VDD VSS cam_cell
xc7 BL7 BLB7 WL SL7 SLB7 ml VDD VSS cam_cell
xc8 BL8 BLB8 WL SL8 SLB8 ml VDD VSS cam_cell
xc9 BL9 BLB9 WL SL9 SLB9 ml VDD VSS cam_cell
xc10 BL10 BLB10 WL SL10 SLB10 ml VDD VSS cam_cell
xc11 BL11 BLB11 WL SL11 SLB11 ml VDD VSS cam_cell
xc12 BL12 BLB12 WL SL12 SLB12 ml VDD VSS cam_cell
xc13 BL13 BLB13 WL SL13 SLB13 ml VDD VSS cam_cell
xc14 BL14 BLB14 WL SL14 SLB14 ml VDD VSS cam_cell
xc15 BL15 BLB15 WL SL15 SLB15 ml VDD VSS cam_cell
* SENSE AMPLIFIER
xsa ml PRE SRST LAT SLEN EMP MATCH VDD VSS mlsa
* MATCHLINE WIRE
* 16 cells at 3 um pitch plus about 5 um into the sense amplifier: 53 um of Metal1/2 at about 0.2 fF/um
cw_ml ml VSS 11f
.ends
