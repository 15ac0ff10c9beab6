* a column of two cells, extracted, cut down for the study's tests
.subckt sram_column WWL0 WWL1 RWL0 RWL1 VDDC0 VDDC1 VSS
X0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos w=3u l=0.13u
X1 wbl WWL0 xcell0_q VSS sg13_lv_nmos w=3u l=0.13u
C0 wbl VSS 15f
C1 rbl VSS 11f
C2 VDDC0 VSS 1.3f
C3 xcell0_qb VSS 0.9f
C4 xcell0_q VDDC0 0.4f
C5 WWL0 VSS 1.7f
C6 RWL1 xcell1_qb 0.04f
.ends sram_column
.subckt sram7t_cell WWL WBL RWL RBL VDD VSS
XMNW WBL WWL Q VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNG RS QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends sram7t_cell
