.SUBCKT t_cell Y A VPWR VGND VPB VNB
*.PININFO Y:O A:I VPWR:P VGND:G VPB:P VNB:G
XN0 x1_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN1 Y x1_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 x1_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Y x1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS t_cell
