*SPEF "IEEE 1481-1998"
*DESIGN "spine"
*DATE "2026"
*VENDOR "eclat"
*PROGRAM "eclat test case"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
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

*D_NET clk_trunk 0.010
*CONN
*I clk_root:X O
*I clk_br_launch:A I
*I clk_br_capture:A I
*CAP
1 clk_trunk:1 0.005
2 clk_trunk:2 0.005
*RES
1 clk_root:X clk_trunk:1 10
2 clk_trunk:1 clk_br_launch:A 20
3 clk_trunk:1 clk_trunk:2 15
4 clk_trunk:2 clk_br_capture:A 15
*END

*D_NET q_launch 0.004
*CONN
*I ff_launch:Q O
*I u_logic:B1 I
*CAP
1 q_launch:1 0.004
*RES
1 ff_launch:Q q_launch:1 10
2 q_launch:1 u_logic:B1 10
*END
