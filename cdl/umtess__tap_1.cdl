.SUBCKT umtess__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS umtess__tap_1
