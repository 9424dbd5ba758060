.SUBCKT umtess__cfgsram_1 D D_N GATE Q Q_N VGND VNB VPB VPWR
*.PININFO D:I D_N:I GATE:I Q:O Q_N:O VGND:I VNB:I VPB:I VPWR:I
XN0 D GATE Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND Q Q_N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Q_N GATE D_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP1 VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ENDS umtess__cfgsram_1
