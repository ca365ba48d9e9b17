* =============================================================================
* cells/zc_cinv_2/zc_cinv_2.cdl  carry inverter and repeater, drive 2
* =============================================================================

.SUBCKT zc_cinv_2 CIN_N COUT COUT_N VDD VSS
*.PININFO CIN_N:I COUT:O COUT_N:O VDD:B VSS:B
* COUT
MN0 COUT CIN_N VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 COUT CIN_N VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
* inner carry
MN1 CIN CIN_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 CIN CIN_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* COUT_N
MN2 COUT_N CIN VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP2 COUT_N CIN VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
