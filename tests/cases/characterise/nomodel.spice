* the mux's ports around a transistor of a model that does not exist
.subckt umtess__mux2tg_1 A0 A1 S S_N X VGND VNB VPB VPWR
X0 X S_N A0 VNB nokit_nfet w=0.42 l=0.15
.ends umtess__mux2tg_1
