* sram256 column: 16 cells on one WBL and one RBL, each on its row's VDDC, with its periphery.
* Drawn by layout/sram_column.tcl; the benches simulate its extracted netlist,
* which carries the wires' capacitance.

.subckt sram_column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ PCH_B SAE DGATE_N D Q VDDP VDDW VSSW VSS

* cells
xcell0 WWL0 WBL RWL0 RBL VDDC0 VSS sram7t_cell
xcell1 WWL1 WBL RWL1 RBL VDDC1 VSS sram7t_cell
xcell2 WWL2 WBL RWL2 RBL VDDC2 VSS sram7t_cell
xcell3 WWL3 WBL RWL3 RBL VDDC3 VSS sram7t_cell
xcell4 WWL4 WBL RWL4 RBL VDDC4 VSS sram7t_cell
xcell5 WWL5 WBL RWL5 RBL VDDC5 VSS sram7t_cell
xcell6 WWL6 WBL RWL6 RBL VDDC6 VSS sram7t_cell
xcell7 WWL7 WBL RWL7 RBL VDDC7 VSS sram7t_cell
xcell8 WWL8 WBL RWL8 RBL VDDC8 VSS sram7t_cell
xcell9 WWL9 WBL RWL9 RBL VDDC9 VSS sram7t_cell
xcell10 WWL10 WBL RWL10 RBL VDDC10 VSS sram7t_cell
xcell11 WWL11 WBL RWL11 RBL VDDC11 VSS sram7t_cell
xcell12 WWL12 WBL RWL12 RBL VDDC12 VSS sram7t_cell
xcell13 WWL13 WBL RWL13 RBL VDDC13 VSS sram7t_cell
xcell14 WWL14 WBL RWL14 RBL VDDC14 VSS sram7t_cell
xcell15 WWL15 WBL RWL15 RBL VDDC15 VSS sram7t_cell

* periphery
xprecharge PCH_B SO RBL VDDP VSS rbl_precharge
xsense RBL SAE SO Q VDDP VSS rbl_sense
xdriver D DGATE_N WBL VDDP VDDW VSSW VSS wbl_driver

.ends sram_column
