* cimeta_sync2_1 whose net between its stages is named otherwise
.subckt cimeta_sync2_1 D CLK Q VPWR VGND VPB VNB
X0 x1_mid D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Q x1_mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
