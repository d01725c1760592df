*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "made up"
*VENDOR "etwave test"
*PROGRAM "etwave test case"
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
d I
rst_n I
q O

*D_NET q 0.0031
*CONN
*I ff:QX O
*P q O
*CAP
1 q 0.0017
2 ff:QX 0.0014
*RES
1 ff:QX q 23.5
*END
