.SUBCKT umtess__famirror_1 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:I VNB:I VPB:I VPWR:I
XN0 COUT_N B N_AB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 N_AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 COUT_N CIN N_PAR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 N_PAR A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N_PAR B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 SUM_N COUT_N N_SUM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 N_SUM A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 N_SUM B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 N_SUM CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 SUM_N A N_S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 N_S1 B N_S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 N_S2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 SUM SUM_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN13 COUT COUT_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 COUT_N B P_AB VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP1 P_AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 COUT_N CIN P_PAR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP3 P_PAR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 P_PAR B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 SUM_N COUT_N P_SUM VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP6 P_SUM A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP7 P_SUM B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP8 P_SUM CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP9 SUM_N A P_S1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP10 P_S1 B P_S2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP11 P_S2 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP12 SUM SUM_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP13 COUT COUT_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ENDS umtess__famirror_1
