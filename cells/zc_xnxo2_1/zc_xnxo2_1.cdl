* =============================================================================
* cells/zc_xnxo2_1/zc_xnxo2_1.cdl  10-T XOR-XNOR module, inverter on B
* =============================================================================

.SUBCKT zc_xnxo2_1 A B X XN VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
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
.ENDS
