* =============================================================================
* cells/zc_fa20c_1/zc_fa20c_1.cdl  hybrid full adder, complemented carry
* =============================================================================

.SUBCKT zc_fa20c_1 A B CIN_N S COUT_N VDD VSS
*.PININFO A:I B:I CIN_N:I S:O COUT_N:O VDD:B VSS:B
* XOR-XNOR module, inverter on B
MN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X A BN VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP1 X A B VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN2 X BN A VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP2 X B A VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN3 XN A B VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP3 XN A BN VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN4 XN B A VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP4 XN BN A VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
* sum
MP5 S CIN_N XN VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN5 S CIN_N X VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN6 S X CIN_N VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP6 S XN CIN_N VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
* carry, each series pair drawn as two parallel stacks
MP7 CP1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 COUT_N B CP1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 CP2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 COUT_N B CP2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 CN1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 COUT_N B CN1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 CN2 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 COUT_N B CN2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 COUT_N X CIN_N VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 COUT_N XN CIN_N VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
