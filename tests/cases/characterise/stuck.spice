* the mux's ports with X held at VGND, so no edge reaches it
.subckt umtess__mux2tg_1 A0 A1 S S_N X VGND VNB VPB VPWR
R0 X VGND 1k
R1 A0 VGND 1meg
R2 A1 VGND 1meg
C0 S S_N 1f
.ends umtess__mux2tg_1
