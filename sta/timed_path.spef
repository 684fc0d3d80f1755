*SPEF "IEEE 1481-1998"
*DESIGN "timed_path"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
din I

*D_NET clk 2
*CONN
*P clk I
*I clock_root:A I
*CAP
1 clk 2
*RES
1 clk clock_root:A 0.001
*END

*D_NET din 1
*CONN
*P din I
*I launch:D I
*CAP
1 din 1
*RES
1 din launch:D 0.001
*END

*D_NET clk_root 15
*CONN
*I clock_root:X O
*I clock_launch_2:A I
*I clock_capture_2:A I
*CAP
1 clock_root:X 15
*RES
1 clock_root:X clock_launch_2:A 0.001
2 clock_root:X clock_capture_2:A 0.001
*END

*D_NET clk_launch_2 15
*CONN
*I clock_launch_2:X O
*I clock_launch_3:A I
*CAP
1 clock_launch_2:X 15
*RES
1 clock_launch_2:X clock_launch_3:A 0.001
*END

*D_NET clk_launch 15
*CONN
*I clock_launch_3:X O
*I launch:CLK I
*CAP
1 clock_launch_3:X 15
*RES
1 clock_launch_3:X launch:CLK 0.001
*END

*D_NET clk_capture 15
*CONN
*I clock_capture_2:X O
*I capture:CLK I
*CAP
1 clock_capture_2:X 15
*RES
1 clock_capture_2:X capture:CLK 0.001
*END

*D_NET q_launch 3
*CONN
*I launch:Q O
*I data_1:A I
*CAP
1 launch:Q 3
*RES
1 launch:Q data_1:A 0.001
*END

*D_NET d_1 3
*CONN
*I data_1:X O
*I data_2:A I
*CAP
1 data_1:X 3
*RES
1 data_1:X data_2:A 0.001
*END

*D_NET d_2 3
*CONN
*I data_2:X O
*I data_3:A I
*CAP
1 data_2:X 3
*RES
1 data_2:X data_3:A 0.001
*END

*D_NET d_3 3
*CONN
*I data_3:X O
*I data_4:A I
*CAP
1 data_3:X 3
*RES
1 data_3:X data_4:A 0.001
*END

*D_NET d_capture 3
*CONN
*I data_4:X O
*I capture:D I
*CAP
1 data_4:X 3
*RES
1 data_4:X capture:D 0.001
*END

*D_NET q_capture 1
*CONN
*I capture:Q O
*CAP
1 capture:Q 1
*END
