* the latch's ports around a transistor of a model that does not exist
.subckt umtess__cfglatch_1 D GATE Q Q_N VGND VNB VPB VPWR
X0 Q GATE D VNB nokit_nfet w=0.42 l=0.15
.ends umtess__cfglatch_1
