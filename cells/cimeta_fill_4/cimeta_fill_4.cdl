.SUBCKT cimeta_fill_4 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ENDS cimeta_fill_4
