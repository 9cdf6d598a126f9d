* cimeta_sync2_1 reduced to the net between its stages and the storage nodes of each
.subckt cimeta_sync2_1 D CLK Q VPWR VGND VPB VNB
X0 mid D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Q mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C0 x1_master_n VGND 1e-16
C1 x1_slave_n VGND 1e-16
C2 x2_master_n VGND 1e-16
C3 x2_slave_n VGND 1e-16
.ends
