*SPEF "IEEE 1481-1998"
*DESIGN "spine"
*DATE "not recorded"
*VENDOR "Eclat"
*PROGRAM "eclat"
*VERSION "0.1.0"
*DESIGN_FLOW "CORNER tt_025C_1v80" "RC nom"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
din I
a1_n I
a2_n I
b2 I
dout O

*D_NET clk 0.0016948595199999998
*CONN
*P clk I
*I clk_root:A I
*CAP
1 clk 0.00021185744
2 clk:1 0.00042371488
3 clk:2 0.00042371488
4 clk:3 0.00042371488
5 clk_root:A 0.00021185744
*RES
1 clk clk:1 4.4642857142857135
2 clk:1 clk:2 4.4642857142857135
3 clk:2 clk:3 4.4642857142857135
4 clk:3 clk_root:A 4.4642857142857135
*END

*D_NET clk_trunk 0.012711446400000001
*CONN
*I clk_root:X O
*I clk_br_launch:A I
*I clk_br_capture:A I
*CAP
1 clk_root:X 0.0015889308
2 clk_trunk:1 0.00127114464
3 clk_trunk:2 0.00127114464
4 clk_trunk:3 0.00127114464
5 clk_br_launch:A 0.00063557232
6 clk_trunk:4 0.00190671696
7 clk_trunk:5 0.00190671696
8 clk_trunk:6 0.00190671696
9 clk_br_capture:A 0.00095335848
*RES
1 clk_root:X clk_trunk:1 13.392857142857142
2 clk_trunk:1 clk_trunk:2 13.392857142857142
3 clk_trunk:2 clk_trunk:3 13.392857142857142
4 clk_trunk:3 clk_br_launch:A 13.392857142857142
5 clk_root:X clk_trunk:4 20.08928571428571
6 clk_trunk:4 clk_trunk:5 20.08928571428571
7 clk_trunk:5 clk_trunk:6 20.08928571428571
8 clk_trunk:6 clk_br_capture:A 20.08928571428571
*END

*D_NET clk_launch 0.00254228928
*CONN
*I clk_br_launch:X O
*I ff_launch:CLK I
*CAP
1 clk_br_launch:X 0.00031778616
2 clk_launch:1 0.00063557232
3 clk_launch:2 0.00063557232
4 clk_launch:3 0.00063557232
5 ff_launch:CLK 0.00031778616
*RES
1 clk_br_launch:X clk_launch:1 6.696428571428571
2 clk_launch:1 clk_launch:2 6.696428571428571
3 clk_launch:2 clk_launch:3 6.696428571428571
4 clk_launch:3 ff_launch:CLK 6.696428571428571
*END

*D_NET clk_capture 0.00381343392
*CONN
*I clk_br_capture:X O
*I ff_capture:CLK I
*CAP
1 clk_br_capture:X 0.00047667924
2 clk_capture:1 0.00095335848
3 clk_capture:2 0.00095335848
4 clk_capture:3 0.00095335848
5 ff_capture:CLK 0.00047667924
*RES
1 clk_br_capture:X clk_capture:1 10.044642857142856
2 clk_capture:1 clk_capture:2 10.044642857142856
3 clk_capture:2 clk_capture:3 10.044642857142856
4 clk_capture:3 ff_capture:CLK 10.044642857142856
*END

*D_NET din 0.0008474297599999999
*CONN
*P din I
*I ff_launch:D I
*CAP
1 din 0.00010592872
2 din:1 0.00021185744
3 din:2 0.00021185744
4 din:3 0.00021185744
5 ff_launch:D 0.00010592872
*RES
1 din din:1 2.2321428571428568
2 din:1 din:2 2.2321428571428568
3 din:2 din:3 2.2321428571428568
4 din:3 ff_launch:D 2.2321428571428568
*END

*D_NET q_launch 0.006779438079999999
*CONN
*I ff_launch:Q O
*I u_logic:B1 I
*CAP
1 ff_launch:Q 0.00084742976
2 q_launch:1 0.00169485952
3 q_launch:2 0.00169485952
4 q_launch:3 0.00169485952
5 u_logic:B1 0.00084742976
*RES
1 ff_launch:Q q_launch:1 17.857142857142854
2 q_launch:1 q_launch:2 17.857142857142854
3 q_launch:2 q_launch:3 17.857142857142854
4 q_launch:3 u_logic:B1 17.857142857142854
*END

*D_NET a1_n 0.00042371487999999996
*CONN
*P a1_n I
*I u_logic:A1_N I
*CAP
1 a1_n 0.00005296436
2 a1_n:1 0.00010592872
3 a1_n:2 0.00010592872
4 a1_n:3 0.00010592872
5 u_logic:A1_N 0.00005296436
*RES
1 a1_n a1_n:1 1.1160714285714284
2 a1_n:1 a1_n:2 1.1160714285714284
3 a1_n:2 a1_n:3 1.1160714285714284
4 a1_n:3 u_logic:A1_N 1.1160714285714284
*END

*D_NET a2_n 0.00042371487999999996
*CONN
*P a2_n I
*I u_logic:A2_N I
*CAP
1 a2_n 0.00005296436
2 a2_n:1 0.00010592872
3 a2_n:2 0.00010592872
4 a2_n:3 0.00010592872
5 u_logic:A2_N 0.00005296436
*RES
1 a2_n a2_n:1 1.1160714285714284
2 a2_n:1 a2_n:2 1.1160714285714284
3 a2_n:2 a2_n:3 1.1160714285714284
4 a2_n:3 u_logic:A2_N 1.1160714285714284
*END

*D_NET b2 0.00042371487999999996
*CONN
*P b2 I
*I u_logic:B2 I
*CAP
1 b2 0.00005296436
2 b2:1 0.00010592872
3 b2:2 0.00010592872
4 b2:3 0.00010592872
5 u_logic:B2 0.00005296436
*RES
1 b2 b2:1 1.1160714285714284
2 b2:1 b2:2 1.1160714285714284
3 b2:2 b2:3 1.1160714285714284
4 b2:3 u_logic:B2 1.1160714285714284
*END

*D_NET x_logic 0.0042371488
*CONN
*I u_logic:X O
*I ff_capture:D I
*CAP
1 u_logic:X 0.0005296436
2 x_logic:1 0.0010592872
3 x_logic:2 0.0010592872
4 x_logic:3 0.0010592872
5 ff_capture:D 0.0005296436
*RES
1 u_logic:X x_logic:1 11.160714285714285
2 x_logic:1 x_logic:2 11.160714285714285
3 x_logic:2 x_logic:3 11.160714285714285
4 x_logic:3 ff_capture:D 11.160714285714285
*END

*D_NET dout 0.0008474297599999999
*CONN
*I ff_capture:Q O
*P dout O
*CAP
1 ff_capture:Q 0.00010592872
2 dout:1 0.00021185744
3 dout:2 0.00021185744
4 dout:3 0.00021185744
5 dout 0.00010592872
*RES
1 ff_capture:Q dout:1 2.2321428571428568
2 dout:1 dout:2 2.2321428571428568
3 dout:2 dout:3 2.2321428571428568
4 dout:3 dout 2.2321428571428568
*END
