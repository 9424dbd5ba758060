.SUBCKT umtess__mux4pass_1 A0 A1 A2 A3 S0 S0_N S1 S1_N X VGND VNB VPB VPWR
*.PININFO A0:I A1:I A2:I A3:I S0:I S0_N:I S1:I S1_N:I X:O VGND:I VNB:I VPB:I VPWR:I
XN0 A0 S0_N MID0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 MID0 S0 A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 A2 S0_N MID1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 MID1 S0 A3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 MID0 S1_N INNER VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 INNER S1 MID1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6A INNER_N INNER VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN6B INNER_N INNER VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP0 INNER_N INNER VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XP1 INNER INNER_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN7 X INNER_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2A X INNER_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2B X INNER_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS umtess__mux4pass_1
