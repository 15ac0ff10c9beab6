* sram256 column: 16 cells on one WBL and one RBL, with its periphery

.subckt sram_column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCH_B SAE DGATE_N D Q VDDA VDDP VDDW VSSW VSS

* cells
xcell0 WWL0 WBL RWL0 RBL VDDA VSS sram7t_cell
xcell1 WWL1 WBL RWL1 RBL VDDA VSS sram7t_cell
xcell2 WWL2 WBL RWL2 RBL VDDA VSS sram7t_cell
xcell3 WWL3 WBL RWL3 RBL VDDA VSS sram7t_cell
xcell4 WWL4 WBL RWL4 RBL VDDA VSS sram7t_cell
xcell5 WWL5 WBL RWL5 RBL VDDA VSS sram7t_cell
xcell6 WWL6 WBL RWL6 RBL VDDA VSS sram7t_cell
xcell7 WWL7 WBL RWL7 RBL VDDA VSS sram7t_cell
xcell8 WWL8 WBL RWL8 RBL VDDA VSS sram7t_cell
xcell9 WWL9 WBL RWL9 RBL VDDA VSS sram7t_cell
xcell10 WWL10 WBL RWL10 RBL VDDA VSS sram7t_cell
xcell11 WWL11 WBL RWL11 RBL VDDA VSS sram7t_cell
xcell12 WWL12 WBL RWL12 RBL VDDA VSS sram7t_cell
xcell13 WWL13 WBL RWL13 RBL VDDA VSS sram7t_cell
xcell14 WWL14 WBL RWL14 RBL VDDA VSS sram7t_cell
xcell15 WWL15 WBL RWL15 RBL VDDA VSS sram7t_cell

* periphery
xprecharge PCH_B SO RBL VDDP VSS rbl_precharge
xsense RBL SAE SO Q VDDP VSS rbl_sense
xdriver D DGATE_N WBL VDDP VDDW VSSW VSS wbl_driver

.ends sram_column
