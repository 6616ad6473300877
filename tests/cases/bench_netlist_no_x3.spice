* Test input for the critical-charge bench (not a design): a cell with the pins of
* ucx_quatro_latch_1 whose third storage node is named X3B, so no node is named
* exactly X3. The bench must fail before it runs a deck.
.subckt ucx_quatro_latch_1 D GATE Q VDD VSS
XP1 X1 X2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN1 X1 X3B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP4 X2 X1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XN4 X2 X4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XNW3 X3B GATE D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XNW4 X4 GATE D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XPO Q X3B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XNO Q X3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends ucx_quatro_latch_1
