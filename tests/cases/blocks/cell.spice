* sram7t_cell as the xschem netlist gives it, for the block tests
.subckt sram7t_cell WWL WBL RWL RBL VDD VSS
XMNW WBL WWL Q VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMNL Q QB VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1
XMPB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMNB QB Q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMNR RBL RWL RS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNG RS QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends sram7t_cell
