* Two devices whose names differ only in case once flattened: xa_N0 and XA_N0.
.SUBCKT t_pull Y VGND VNB
XN0 Y Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS t_pull

.SUBCKT t_same_names A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
xa Y VGND VNB t_pull
XXA_N0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS t_same_names
