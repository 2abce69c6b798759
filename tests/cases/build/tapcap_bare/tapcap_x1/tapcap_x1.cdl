* tapcap_x1 -- ITSEL ring end-cap + tap cell (schematic): ptap to VSS, ntap to VDD, no devices.
.SUBCKT tapcap_x1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS tapcap_x1
