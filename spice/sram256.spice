* sram256: 16 words of 16 bits, typed out by spice/gen_sram256.py (do not edit by hand)

.subckt sram256 CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP VDDA VDDP VSS

* control and predecode
xcontrol CLK CE WE A0 A1 A2 A3 AL0 AL1 AL2 AL3 RPH_B WPH_B PCH_B SAE DGATE_N VDDP VSS sram_control
xpredecode_low AL0 AL1 PA0 PA1 PA2 PA3 VDDP VSS predecoder
xpredecode_high AL2 AL3 PB0 PB1 PB2 PB3 VDDP VSS predecoder

* control and predecode wires
xcrph_b RPH_B VSS cparasitic c=10f
xcwph_b WPH_B VSS cparasitic c=10f
xcpch_b PCH_B VSS cparasitic c=2f
xcsae SAE VSS cparasitic c=2f
xcdgate_n DGATE_N VSS cparasitic c=2f
xcpa0 PA0 VSS cparasitic c=10f
xcpa1 PA1 VSS cparasitic c=10f
xcpa2 PA2 VSS cparasitic c=10f
xcpa3 PA3 VSS cparasitic c=10f
xcpb0 PB0 VSS cparasitic c=10f
xcpb1 PB1 VSS cparasitic c=10f
xcpb2 PB2 VSS cparasitic c=10f
xcpb3 PB3 VSS cparasitic c=10f

* row drivers, row 4*j+i on PA[i] and PB[j]
xrow0 PA0 PB0 RPH_B WPH_B SLEEP RWL0 WWL0 VDDP VDDA VSS row_driver
xrow1 PA1 PB0 RPH_B WPH_B SLEEP RWL1 WWL1 VDDP VDDA VSS row_driver
xrow2 PA2 PB0 RPH_B WPH_B SLEEP RWL2 WWL2 VDDP VDDA VSS row_driver
xrow3 PA3 PB0 RPH_B WPH_B SLEEP RWL3 WWL3 VDDP VDDA VSS row_driver
xrow4 PA0 PB1 RPH_B WPH_B SLEEP RWL4 WWL4 VDDP VDDA VSS row_driver
xrow5 PA1 PB1 RPH_B WPH_B SLEEP RWL5 WWL5 VDDP VDDA VSS row_driver
xrow6 PA2 PB1 RPH_B WPH_B SLEEP RWL6 WWL6 VDDP VDDA VSS row_driver
xrow7 PA3 PB1 RPH_B WPH_B SLEEP RWL7 WWL7 VDDP VDDA VSS row_driver
xrow8 PA0 PB2 RPH_B WPH_B SLEEP RWL8 WWL8 VDDP VDDA VSS row_driver
xrow9 PA1 PB2 RPH_B WPH_B SLEEP RWL9 WWL9 VDDP VDDA VSS row_driver
xrow10 PA2 PB2 RPH_B WPH_B SLEEP RWL10 WWL10 VDDP VDDA VSS row_driver
xrow11 PA3 PB2 RPH_B WPH_B SLEEP RWL11 WWL11 VDDP VDDA VSS row_driver
xrow12 PA0 PB3 RPH_B WPH_B SLEEP RWL12 WWL12 VDDP VDDA VSS row_driver
xrow13 PA1 PB3 RPH_B WPH_B SLEEP RWL13 WWL13 VDDP VDDA VSS row_driver
xrow14 PA2 PB3 RPH_B WPH_B SLEEP RWL14 WWL14 VDDP VDDA VSS row_driver
xrow15 PA3 PB3 RPH_B WPH_B SLEEP RWL15 WWL15 VDDP VDDA VSS row_driver

* row supplies, one VDDC a row, beside the row drivers
xsupply0 WWL0 SLEEP VDDC0 VDDA VSS row_supply
xsupply1 WWL1 SLEEP VDDC1 VDDA VSS row_supply
xsupply2 WWL2 SLEEP VDDC2 VDDA VSS row_supply
xsupply3 WWL3 SLEEP VDDC3 VDDA VSS row_supply
xsupply4 WWL4 SLEEP VDDC4 VDDA VSS row_supply
xsupply5 WWL5 SLEEP VDDC5 VDDA VSS row_supply
xsupply6 WWL6 SLEEP VDDC6 VDDA VSS row_supply
xsupply7 WWL7 SLEEP VDDC7 VDDA VSS row_supply
xsupply8 WWL8 SLEEP VDDC8 VDDA VSS row_supply
xsupply9 WWL9 SLEEP VDDC9 VDDA VSS row_supply
xsupply10 WWL10 SLEEP VDDC10 VDDA VSS row_supply
xsupply11 WWL11 SLEEP VDDC11 VDDA VSS row_supply
xsupply12 WWL12 SLEEP VDDC12 VDDA VSS row_supply
xsupply13 WWL13 SLEEP VDDC13 VDDA VSS row_supply
xsupply14 WWL14 SLEEP VDDC14 VDDA VSS row_supply
xsupply15 WWL15 SLEEP VDDC15 VDDA VSS row_supply

* wordline wires
xcrwl0 RWL0 VSS cparasitic c=0.5f
xcwwl0 WWL0 VSS cparasitic c=0.5f
xcvddc0 VDDC0 VSS cparasitic c=0.5f
xcrwl1 RWL1 VSS cparasitic c=0.5f
xcwwl1 WWL1 VSS cparasitic c=0.5f
xcvddc1 VDDC1 VSS cparasitic c=0.5f
xcrwl2 RWL2 VSS cparasitic c=0.5f
xcwwl2 WWL2 VSS cparasitic c=0.5f
xcvddc2 VDDC2 VSS cparasitic c=0.5f
xcrwl3 RWL3 VSS cparasitic c=0.5f
xcwwl3 WWL3 VSS cparasitic c=0.5f
xcvddc3 VDDC3 VSS cparasitic c=0.5f
xcrwl4 RWL4 VSS cparasitic c=0.5f
xcwwl4 WWL4 VSS cparasitic c=0.5f
xcvddc4 VDDC4 VSS cparasitic c=0.5f
xcrwl5 RWL5 VSS cparasitic c=0.5f
xcwwl5 WWL5 VSS cparasitic c=0.5f
xcvddc5 VDDC5 VSS cparasitic c=0.5f
xcrwl6 RWL6 VSS cparasitic c=0.5f
xcwwl6 WWL6 VSS cparasitic c=0.5f
xcvddc6 VDDC6 VSS cparasitic c=0.5f
xcrwl7 RWL7 VSS cparasitic c=0.5f
xcwwl7 WWL7 VSS cparasitic c=0.5f
xcvddc7 VDDC7 VSS cparasitic c=0.5f
xcrwl8 RWL8 VSS cparasitic c=0.5f
xcwwl8 WWL8 VSS cparasitic c=0.5f
xcvddc8 VDDC8 VSS cparasitic c=0.5f
xcrwl9 RWL9 VSS cparasitic c=0.5f
xcwwl9 WWL9 VSS cparasitic c=0.5f
xcvddc9 VDDC9 VSS cparasitic c=0.5f
xcrwl10 RWL10 VSS cparasitic c=0.5f
xcwwl10 WWL10 VSS cparasitic c=0.5f
xcvddc10 VDDC10 VSS cparasitic c=0.5f
xcrwl11 RWL11 VSS cparasitic c=0.5f
xcwwl11 WWL11 VSS cparasitic c=0.5f
xcvddc11 VDDC11 VSS cparasitic c=0.5f
xcrwl12 RWL12 VSS cparasitic c=0.5f
xcwwl12 WWL12 VSS cparasitic c=0.5f
xcvddc12 VDDC12 VSS cparasitic c=0.5f
xcrwl13 RWL13 VSS cparasitic c=0.5f
xcwwl13 WWL13 VSS cparasitic c=0.5f
xcvddc13 VDDC13 VSS cparasitic c=0.5f
xcrwl14 RWL14 VSS cparasitic c=0.5f
xcwwl14 WWL14 VSS cparasitic c=0.5f
xcvddc14 VDDC14 VSS cparasitic c=0.5f
xcrwl15 RWL15 VSS cparasitic c=0.5f
xcwwl15 WWL15 VSS cparasitic c=0.5f
xcvddc15 VDDC15 VSS cparasitic c=0.5f

* columns, write driver on the periphery supply
xcolumn0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D0 Q0 VDDP VDDP VSS VSS sram_column
xcolumn1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D1 Q1 VDDP VDDP VSS VSS sram_column
xcolumn2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D2 Q2 VDDP VDDP VSS VSS sram_column
xcolumn3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D3 Q3 VDDP VDDP VSS VSS sram_column
xcolumn4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D4 Q4 VDDP VDDP VSS VSS sram_column
xcolumn5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D5 Q5 VDDP VDDP VSS VSS sram_column
xcolumn6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D6 Q6 VDDP VDDP VSS VSS sram_column
xcolumn7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D7 Q7 VDDP VDDP VSS VSS sram_column
xcolumn8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D8 Q8 VDDP VDDP VSS VSS sram_column
xcolumn9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D9 Q9 VDDP VDDP VSS VSS sram_column
xcolumn10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D10 Q10 VDDP VDDP VSS VSS sram_column
xcolumn11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D11 Q11 VDDP VDDP VSS VSS sram_column
xcolumn12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D12 Q12 VDDP VDDP VSS VSS sram_column
xcolumn13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D13 Q13 VDDP VDDP VSS VSS sram_column
xcolumn14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D14 Q14 VDDP VDDP VSS VSS sram_column
xcolumn15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D15 Q15 VDDP VDDP VSS VSS sram_column

.ends sram256
