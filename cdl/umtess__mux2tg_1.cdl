.SUBCKT umtess__mux2tg_1 A0 A1 S S_N X VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I S_N:I X:O VGND:I VNB:I VPB:I VPWR:I
XN0 A0 S_N X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 A0 S X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 X S_N A1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS umtess__mux2tg_1
