*SPEF "IEEE 1481-1998"
*DESIGN "spine_hand"
*DATE "not dated, written by hand as a test case"
*VENDOR "agate-ladder"
*PROGRAM "by hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// spine_3: two pi cells of 0.125 kohm and 25 fF
*D_NET spine_3 50
*CONN
*I drv_3:X O *D agate_buf_8
*I load_3:A I *D agate_inv_4
*CAP
1 drv_3:X 12.5
2 spine_3:1 25
3 load_3:A 12.5
*RES
1 drv_3:X spine_3:1 0.125
2 spine_3:1 load_3:A 0.125
*END

// spine_4: one pi cell of 1.5 kohm and 3 fF
*D_NET spine_4 3.0
*CONN
*I drv_4:Y O *D agate_inv_4
*I load_4:A I *D agate_inv_4
*CAP
1 drv_4:Y 1.5
2 load_4:A 1.5
*RES
1 drv_4:Y load_4:A 1.5
*END
