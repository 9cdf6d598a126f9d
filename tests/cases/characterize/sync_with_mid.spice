* cimeta_sync2_1 reduced to the net between its stages
.subckt cimeta_sync2_1 D CLK Q VPWR VGND VPB VNB
X0 mid D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Q mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
