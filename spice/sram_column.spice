* sram256 column: 16 cells on one WBL and one RBL, each on its row's VDDC, with its periphery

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

* Wire loads of the drawn column, whose extraction gave 14.3 fF on RBL, 20.4 fF
* on WBL, and 1.2 fF on WWL and 0.9 fF on RWL in each column. A VDDC rail
* crosses the column on Metal1 beside its WWL, so it gets the WWL's figure.
xwire_rbl RBL VSS cparasitic c=14.3f
xwire_wbl WBL VSS cparasitic c=20.4f
xwire_wwl0 WWL0 VSS cparasitic c=1.2f
xwire_wwl1 WWL1 VSS cparasitic c=1.2f
xwire_wwl2 WWL2 VSS cparasitic c=1.2f
xwire_wwl3 WWL3 VSS cparasitic c=1.2f
xwire_wwl4 WWL4 VSS cparasitic c=1.2f
xwire_wwl5 WWL5 VSS cparasitic c=1.2f
xwire_wwl6 WWL6 VSS cparasitic c=1.2f
xwire_wwl7 WWL7 VSS cparasitic c=1.2f
xwire_wwl8 WWL8 VSS cparasitic c=1.2f
xwire_wwl9 WWL9 VSS cparasitic c=1.2f
xwire_wwl10 WWL10 VSS cparasitic c=1.2f
xwire_wwl11 WWL11 VSS cparasitic c=1.2f
xwire_wwl12 WWL12 VSS cparasitic c=1.2f
xwire_wwl13 WWL13 VSS cparasitic c=1.2f
xwire_wwl14 WWL14 VSS cparasitic c=1.2f
xwire_wwl15 WWL15 VSS cparasitic c=1.2f
xwire_rwl0 RWL0 VSS cparasitic c=0.9f
xwire_rwl1 RWL1 VSS cparasitic c=0.9f
xwire_rwl2 RWL2 VSS cparasitic c=0.9f
xwire_rwl3 RWL3 VSS cparasitic c=0.9f
xwire_rwl4 RWL4 VSS cparasitic c=0.9f
xwire_rwl5 RWL5 VSS cparasitic c=0.9f
xwire_rwl6 RWL6 VSS cparasitic c=0.9f
xwire_rwl7 RWL7 VSS cparasitic c=0.9f
xwire_rwl8 RWL8 VSS cparasitic c=0.9f
xwire_rwl9 RWL9 VSS cparasitic c=0.9f
xwire_rwl10 RWL10 VSS cparasitic c=0.9f
xwire_rwl11 RWL11 VSS cparasitic c=0.9f
xwire_rwl12 RWL12 VSS cparasitic c=0.9f
xwire_rwl13 RWL13 VSS cparasitic c=0.9f
xwire_rwl14 RWL14 VSS cparasitic c=0.9f
xwire_rwl15 RWL15 VSS cparasitic c=0.9f
xwire_vddc0 VDDC0 VSS cparasitic c=1.2f
xwire_vddc1 VDDC1 VSS cparasitic c=1.2f
xwire_vddc2 VDDC2 VSS cparasitic c=1.2f
xwire_vddc3 VDDC3 VSS cparasitic c=1.2f
xwire_vddc4 VDDC4 VSS cparasitic c=1.2f
xwire_vddc5 VDDC5 VSS cparasitic c=1.2f
xwire_vddc6 VDDC6 VSS cparasitic c=1.2f
xwire_vddc7 VDDC7 VSS cparasitic c=1.2f
xwire_vddc8 VDDC8 VSS cparasitic c=1.2f
xwire_vddc9 VDDC9 VSS cparasitic c=1.2f
xwire_vddc10 VDDC10 VSS cparasitic c=1.2f
xwire_vddc11 VDDC11 VSS cparasitic c=1.2f
xwire_vddc12 VDDC12 VSS cparasitic c=1.2f
xwire_vddc13 VDDC13 VSS cparasitic c=1.2f
xwire_vddc14 VDDC14 VSS cparasitic c=1.2f
xwire_vddc15 VDDC15 VSS cparasitic c=1.2f

.ends sram_column
