.SUBCKT umtess__cfglatch_1 D GATE Q Q_N VGND VNB VPB VPWR
*.PININFO D:I GATE:I Q:O Q_N:O VGND:I VNB:I VPB:I VPWR:I
XN0 GATE_N GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 GATE_N GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 D GATE STORE VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 D GATE_N STORE VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 Q_N STORE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Q_N STORE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4 Q GATE_N STORE VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 Q GATE STORE VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS umtess__cfglatch_1
