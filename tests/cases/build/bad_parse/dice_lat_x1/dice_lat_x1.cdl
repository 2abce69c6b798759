* a schematic that does not parse: device line without model/size, no .ENDS
.SUBCKT dice_lat_x1 D G Q VDD VSS
MN0 X0 X1 VSS
