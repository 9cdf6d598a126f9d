* An inverter of two legs, one placed as instance x1.
.SUBCKT t_leg A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS t_leg

.SUBCKT t_placed A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
x1 A Y VPWR VGND VPB VNB t_leg
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS t_placed
