* function: checkerboard and inverse in march order, then writes read back at once
* typed out by benches/gen_benches.py (do not edit by hand)
* Inputs change 0.3 ns after each rising edge of CLK.

.include ../spice/sram_column.spice

* sram256_grouped: the macro with one column for each group of bits that a bench drives alike, typed out by spice/gen_sram256.py

.subckt sram256_grouped CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP VDDA VDDP VSS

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
* column 0 stands for bits 0 2 4 6 8 10 12 14
xcolumn0 WWL0_c0 WWL1_c0 WWL2_c0 WWL3_c0 WWL4_c0 WWL5_c0 WWL6_c0 WWL7_c0 WWL8_c0 WWL9_c0 WWL10_c0 WWL11_c0 WWL12_c0 WWL13_c0 WWL14_c0 WWL15_c0 RWL0_c0 RWL1_c0 RWL2_c0 RWL3_c0 RWL4_c0 RWL5_c0 RWL6_c0 RWL7_c0 RWL8_c0 RWL9_c0 RWL10_c0 RWL11_c0 RWL12_c0 RWL13_c0 RWL14_c0 RWL15_c0 VDDC0_c0 VDDC1_c0 VDDC2_c0 VDDC3_c0 VDDC4_c0 VDDC5_c0 VDDC6_c0 VDDC7_c0 VDDC8_c0 VDDC9_c0 VDDC10_c0 VDDC11_c0 VDDC12_c0 VDDC13_c0 VDDC14_c0 VDDC15_c0 PCH_B_c0 SAE_c0 DGATE_N_c0 D0 Q0 VDDP_c0 VDDP_c0 VSS VSS sram_column
rsensewwl0_c0 WWL0 WWL0_c0 0.01
gcopywwl0_c0 WWL0 VSS WWL0 WWL0_c0 700
rsensewwl1_c0 WWL1 WWL1_c0 0.01
gcopywwl1_c0 WWL1 VSS WWL1 WWL1_c0 700
rsensewwl2_c0 WWL2 WWL2_c0 0.01
gcopywwl2_c0 WWL2 VSS WWL2 WWL2_c0 700
rsensewwl3_c0 WWL3 WWL3_c0 0.01
gcopywwl3_c0 WWL3 VSS WWL3 WWL3_c0 700
rsensewwl4_c0 WWL4 WWL4_c0 0.01
gcopywwl4_c0 WWL4 VSS WWL4 WWL4_c0 700
rsensewwl5_c0 WWL5 WWL5_c0 0.01
gcopywwl5_c0 WWL5 VSS WWL5 WWL5_c0 700
rsensewwl6_c0 WWL6 WWL6_c0 0.01
gcopywwl6_c0 WWL6 VSS WWL6 WWL6_c0 700
rsensewwl7_c0 WWL7 WWL7_c0 0.01
gcopywwl7_c0 WWL7 VSS WWL7 WWL7_c0 700
rsensewwl8_c0 WWL8 WWL8_c0 0.01
gcopywwl8_c0 WWL8 VSS WWL8 WWL8_c0 700
rsensewwl9_c0 WWL9 WWL9_c0 0.01
gcopywwl9_c0 WWL9 VSS WWL9 WWL9_c0 700
rsensewwl10_c0 WWL10 WWL10_c0 0.01
gcopywwl10_c0 WWL10 VSS WWL10 WWL10_c0 700
rsensewwl11_c0 WWL11 WWL11_c0 0.01
gcopywwl11_c0 WWL11 VSS WWL11 WWL11_c0 700
rsensewwl12_c0 WWL12 WWL12_c0 0.01
gcopywwl12_c0 WWL12 VSS WWL12 WWL12_c0 700
rsensewwl13_c0 WWL13 WWL13_c0 0.01
gcopywwl13_c0 WWL13 VSS WWL13 WWL13_c0 700
rsensewwl14_c0 WWL14 WWL14_c0 0.01
gcopywwl14_c0 WWL14 VSS WWL14 WWL14_c0 700
rsensewwl15_c0 WWL15 WWL15_c0 0.01
gcopywwl15_c0 WWL15 VSS WWL15 WWL15_c0 700
rsenserwl0_c0 RWL0 RWL0_c0 0.01
gcopyrwl0_c0 RWL0 VSS RWL0 RWL0_c0 700
rsenserwl1_c0 RWL1 RWL1_c0 0.01
gcopyrwl1_c0 RWL1 VSS RWL1 RWL1_c0 700
rsenserwl2_c0 RWL2 RWL2_c0 0.01
gcopyrwl2_c0 RWL2 VSS RWL2 RWL2_c0 700
rsenserwl3_c0 RWL3 RWL3_c0 0.01
gcopyrwl3_c0 RWL3 VSS RWL3 RWL3_c0 700
rsenserwl4_c0 RWL4 RWL4_c0 0.01
gcopyrwl4_c0 RWL4 VSS RWL4 RWL4_c0 700
rsenserwl5_c0 RWL5 RWL5_c0 0.01
gcopyrwl5_c0 RWL5 VSS RWL5 RWL5_c0 700
rsenserwl6_c0 RWL6 RWL6_c0 0.01
gcopyrwl6_c0 RWL6 VSS RWL6 RWL6_c0 700
rsenserwl7_c0 RWL7 RWL7_c0 0.01
gcopyrwl7_c0 RWL7 VSS RWL7 RWL7_c0 700
rsenserwl8_c0 RWL8 RWL8_c0 0.01
gcopyrwl8_c0 RWL8 VSS RWL8 RWL8_c0 700
rsenserwl9_c0 RWL9 RWL9_c0 0.01
gcopyrwl9_c0 RWL9 VSS RWL9 RWL9_c0 700
rsenserwl10_c0 RWL10 RWL10_c0 0.01
gcopyrwl10_c0 RWL10 VSS RWL10 RWL10_c0 700
rsenserwl11_c0 RWL11 RWL11_c0 0.01
gcopyrwl11_c0 RWL11 VSS RWL11 RWL11_c0 700
rsenserwl12_c0 RWL12 RWL12_c0 0.01
gcopyrwl12_c0 RWL12 VSS RWL12 RWL12_c0 700
rsenserwl13_c0 RWL13 RWL13_c0 0.01
gcopyrwl13_c0 RWL13 VSS RWL13 RWL13_c0 700
rsenserwl14_c0 RWL14 RWL14_c0 0.01
gcopyrwl14_c0 RWL14 VSS RWL14 RWL14_c0 700
rsenserwl15_c0 RWL15 RWL15_c0 0.01
gcopyrwl15_c0 RWL15 VSS RWL15 RWL15_c0 700
rsensevddc0_c0 VDDC0 VDDC0_c0 0.01
gcopyvddc0_c0 VDDC0 VSS VDDC0 VDDC0_c0 700
rsensevddc1_c0 VDDC1 VDDC1_c0 0.01
gcopyvddc1_c0 VDDC1 VSS VDDC1 VDDC1_c0 700
rsensevddc2_c0 VDDC2 VDDC2_c0 0.01
gcopyvddc2_c0 VDDC2 VSS VDDC2 VDDC2_c0 700
rsensevddc3_c0 VDDC3 VDDC3_c0 0.01
gcopyvddc3_c0 VDDC3 VSS VDDC3 VDDC3_c0 700
rsensevddc4_c0 VDDC4 VDDC4_c0 0.01
gcopyvddc4_c0 VDDC4 VSS VDDC4 VDDC4_c0 700
rsensevddc5_c0 VDDC5 VDDC5_c0 0.01
gcopyvddc5_c0 VDDC5 VSS VDDC5 VDDC5_c0 700
rsensevddc6_c0 VDDC6 VDDC6_c0 0.01
gcopyvddc6_c0 VDDC6 VSS VDDC6 VDDC6_c0 700
rsensevddc7_c0 VDDC7 VDDC7_c0 0.01
gcopyvddc7_c0 VDDC7 VSS VDDC7 VDDC7_c0 700
rsensevddc8_c0 VDDC8 VDDC8_c0 0.01
gcopyvddc8_c0 VDDC8 VSS VDDC8 VDDC8_c0 700
rsensevddc9_c0 VDDC9 VDDC9_c0 0.01
gcopyvddc9_c0 VDDC9 VSS VDDC9 VDDC9_c0 700
rsensevddc10_c0 VDDC10 VDDC10_c0 0.01
gcopyvddc10_c0 VDDC10 VSS VDDC10 VDDC10_c0 700
rsensevddc11_c0 VDDC11 VDDC11_c0 0.01
gcopyvddc11_c0 VDDC11 VSS VDDC11 VDDC11_c0 700
rsensevddc12_c0 VDDC12 VDDC12_c0 0.01
gcopyvddc12_c0 VDDC12 VSS VDDC12 VDDC12_c0 700
rsensevddc13_c0 VDDC13 VDDC13_c0 0.01
gcopyvddc13_c0 VDDC13 VSS VDDC13 VDDC13_c0 700
rsensevddc14_c0 VDDC14 VDDC14_c0 0.01
gcopyvddc14_c0 VDDC14 VSS VDDC14 VDDC14_c0 700
rsensevddc15_c0 VDDC15 VDDC15_c0 0.01
gcopyvddc15_c0 VDDC15 VSS VDDC15 VDDC15_c0 700
rsensepch_b_c0 PCH_B PCH_B_c0 0.01
gcopypch_b_c0 PCH_B VSS PCH_B PCH_B_c0 700
rsensesae_c0 SAE SAE_c0 0.01
gcopysae_c0 SAE VSS SAE SAE_c0 700
rsensedgate_n_c0 DGATE_N DGATE_N_c0 0.01
gcopydgate_n_c0 DGATE_N VSS DGATE_N DGATE_N_c0 700
rsensevddp_c0 VDDP VDDP_c0 0.01
gcopyvddp_c0 VDDP VSS VDDP VDDP_c0 700
eq2 Q2 VSS Q0 VSS 1
eq4 Q4 VSS Q0 VSS 1
eq6 Q6 VSS Q0 VSS 1
eq8 Q8 VSS Q0 VSS 1
eq10 Q10 VSS Q0 VSS 1
eq12 Q12 VSS Q0 VSS 1
eq14 Q14 VSS Q0 VSS 1
* column 1 stands for bits 1 3 5 7 9 11 13
xcolumn1 WWL0_c1 WWL1_c1 WWL2_c1 WWL3_c1 WWL4_c1 WWL5_c1 WWL6_c1 WWL7_c1 WWL8_c1 WWL9_c1 WWL10_c1 WWL11_c1 WWL12_c1 WWL13_c1 WWL14_c1 WWL15_c1 RWL0_c1 RWL1_c1 RWL2_c1 RWL3_c1 RWL4_c1 RWL5_c1 RWL6_c1 RWL7_c1 RWL8_c1 RWL9_c1 RWL10_c1 RWL11_c1 RWL12_c1 RWL13_c1 RWL14_c1 RWL15_c1 VDDC0_c1 VDDC1_c1 VDDC2_c1 VDDC3_c1 VDDC4_c1 VDDC5_c1 VDDC6_c1 VDDC7_c1 VDDC8_c1 VDDC9_c1 VDDC10_c1 VDDC11_c1 VDDC12_c1 VDDC13_c1 VDDC14_c1 VDDC15_c1 PCH_B_c1 SAE_c1 DGATE_N_c1 D1 Q1 VDDP_c1 VDDP_c1 VSS VSS sram_column
rsensewwl0_c1 WWL0 WWL0_c1 0.01
gcopywwl0_c1 WWL0 VSS WWL0 WWL0_c1 600
rsensewwl1_c1 WWL1 WWL1_c1 0.01
gcopywwl1_c1 WWL1 VSS WWL1 WWL1_c1 600
rsensewwl2_c1 WWL2 WWL2_c1 0.01
gcopywwl2_c1 WWL2 VSS WWL2 WWL2_c1 600
rsensewwl3_c1 WWL3 WWL3_c1 0.01
gcopywwl3_c1 WWL3 VSS WWL3 WWL3_c1 600
rsensewwl4_c1 WWL4 WWL4_c1 0.01
gcopywwl4_c1 WWL4 VSS WWL4 WWL4_c1 600
rsensewwl5_c1 WWL5 WWL5_c1 0.01
gcopywwl5_c1 WWL5 VSS WWL5 WWL5_c1 600
rsensewwl6_c1 WWL6 WWL6_c1 0.01
gcopywwl6_c1 WWL6 VSS WWL6 WWL6_c1 600
rsensewwl7_c1 WWL7 WWL7_c1 0.01
gcopywwl7_c1 WWL7 VSS WWL7 WWL7_c1 600
rsensewwl8_c1 WWL8 WWL8_c1 0.01
gcopywwl8_c1 WWL8 VSS WWL8 WWL8_c1 600
rsensewwl9_c1 WWL9 WWL9_c1 0.01
gcopywwl9_c1 WWL9 VSS WWL9 WWL9_c1 600
rsensewwl10_c1 WWL10 WWL10_c1 0.01
gcopywwl10_c1 WWL10 VSS WWL10 WWL10_c1 600
rsensewwl11_c1 WWL11 WWL11_c1 0.01
gcopywwl11_c1 WWL11 VSS WWL11 WWL11_c1 600
rsensewwl12_c1 WWL12 WWL12_c1 0.01
gcopywwl12_c1 WWL12 VSS WWL12 WWL12_c1 600
rsensewwl13_c1 WWL13 WWL13_c1 0.01
gcopywwl13_c1 WWL13 VSS WWL13 WWL13_c1 600
rsensewwl14_c1 WWL14 WWL14_c1 0.01
gcopywwl14_c1 WWL14 VSS WWL14 WWL14_c1 600
rsensewwl15_c1 WWL15 WWL15_c1 0.01
gcopywwl15_c1 WWL15 VSS WWL15 WWL15_c1 600
rsenserwl0_c1 RWL0 RWL0_c1 0.01
gcopyrwl0_c1 RWL0 VSS RWL0 RWL0_c1 600
rsenserwl1_c1 RWL1 RWL1_c1 0.01
gcopyrwl1_c1 RWL1 VSS RWL1 RWL1_c1 600
rsenserwl2_c1 RWL2 RWL2_c1 0.01
gcopyrwl2_c1 RWL2 VSS RWL2 RWL2_c1 600
rsenserwl3_c1 RWL3 RWL3_c1 0.01
gcopyrwl3_c1 RWL3 VSS RWL3 RWL3_c1 600
rsenserwl4_c1 RWL4 RWL4_c1 0.01
gcopyrwl4_c1 RWL4 VSS RWL4 RWL4_c1 600
rsenserwl5_c1 RWL5 RWL5_c1 0.01
gcopyrwl5_c1 RWL5 VSS RWL5 RWL5_c1 600
rsenserwl6_c1 RWL6 RWL6_c1 0.01
gcopyrwl6_c1 RWL6 VSS RWL6 RWL6_c1 600
rsenserwl7_c1 RWL7 RWL7_c1 0.01
gcopyrwl7_c1 RWL7 VSS RWL7 RWL7_c1 600
rsenserwl8_c1 RWL8 RWL8_c1 0.01
gcopyrwl8_c1 RWL8 VSS RWL8 RWL8_c1 600
rsenserwl9_c1 RWL9 RWL9_c1 0.01
gcopyrwl9_c1 RWL9 VSS RWL9 RWL9_c1 600
rsenserwl10_c1 RWL10 RWL10_c1 0.01
gcopyrwl10_c1 RWL10 VSS RWL10 RWL10_c1 600
rsenserwl11_c1 RWL11 RWL11_c1 0.01
gcopyrwl11_c1 RWL11 VSS RWL11 RWL11_c1 600
rsenserwl12_c1 RWL12 RWL12_c1 0.01
gcopyrwl12_c1 RWL12 VSS RWL12 RWL12_c1 600
rsenserwl13_c1 RWL13 RWL13_c1 0.01
gcopyrwl13_c1 RWL13 VSS RWL13 RWL13_c1 600
rsenserwl14_c1 RWL14 RWL14_c1 0.01
gcopyrwl14_c1 RWL14 VSS RWL14 RWL14_c1 600
rsenserwl15_c1 RWL15 RWL15_c1 0.01
gcopyrwl15_c1 RWL15 VSS RWL15 RWL15_c1 600
rsensevddc0_c1 VDDC0 VDDC0_c1 0.01
gcopyvddc0_c1 VDDC0 VSS VDDC0 VDDC0_c1 600
rsensevddc1_c1 VDDC1 VDDC1_c1 0.01
gcopyvddc1_c1 VDDC1 VSS VDDC1 VDDC1_c1 600
rsensevddc2_c1 VDDC2 VDDC2_c1 0.01
gcopyvddc2_c1 VDDC2 VSS VDDC2 VDDC2_c1 600
rsensevddc3_c1 VDDC3 VDDC3_c1 0.01
gcopyvddc3_c1 VDDC3 VSS VDDC3 VDDC3_c1 600
rsensevddc4_c1 VDDC4 VDDC4_c1 0.01
gcopyvddc4_c1 VDDC4 VSS VDDC4 VDDC4_c1 600
rsensevddc5_c1 VDDC5 VDDC5_c1 0.01
gcopyvddc5_c1 VDDC5 VSS VDDC5 VDDC5_c1 600
rsensevddc6_c1 VDDC6 VDDC6_c1 0.01
gcopyvddc6_c1 VDDC6 VSS VDDC6 VDDC6_c1 600
rsensevddc7_c1 VDDC7 VDDC7_c1 0.01
gcopyvddc7_c1 VDDC7 VSS VDDC7 VDDC7_c1 600
rsensevddc8_c1 VDDC8 VDDC8_c1 0.01
gcopyvddc8_c1 VDDC8 VSS VDDC8 VDDC8_c1 600
rsensevddc9_c1 VDDC9 VDDC9_c1 0.01
gcopyvddc9_c1 VDDC9 VSS VDDC9 VDDC9_c1 600
rsensevddc10_c1 VDDC10 VDDC10_c1 0.01
gcopyvddc10_c1 VDDC10 VSS VDDC10 VDDC10_c1 600
rsensevddc11_c1 VDDC11 VDDC11_c1 0.01
gcopyvddc11_c1 VDDC11 VSS VDDC11 VDDC11_c1 600
rsensevddc12_c1 VDDC12 VDDC12_c1 0.01
gcopyvddc12_c1 VDDC12 VSS VDDC12 VDDC12_c1 600
rsensevddc13_c1 VDDC13 VDDC13_c1 0.01
gcopyvddc13_c1 VDDC13 VSS VDDC13 VDDC13_c1 600
rsensevddc14_c1 VDDC14 VDDC14_c1 0.01
gcopyvddc14_c1 VDDC14 VSS VDDC14 VDDC14_c1 600
rsensevddc15_c1 VDDC15 VDDC15_c1 0.01
gcopyvddc15_c1 VDDC15 VSS VDDC15 VDDC15_c1 600
rsensepch_b_c1 PCH_B PCH_B_c1 0.01
gcopypch_b_c1 PCH_B VSS PCH_B PCH_B_c1 600
rsensesae_c1 SAE SAE_c1 0.01
gcopysae_c1 SAE VSS SAE SAE_c1 600
rsensedgate_n_c1 DGATE_N DGATE_N_c1 0.01
gcopydgate_n_c1 DGATE_N VSS DGATE_N DGATE_N_c1 600
rsensevddp_c1 VDDP VDDP_c1 0.01
gcopyvddp_c1 VDDP VSS VDDP VDDP_c1 600
eq3 Q3 VSS Q1 VSS 1
eq5 Q5 VSS Q1 VSS 1
eq7 Q7 VSS Q1 VSS 1
eq9 Q9 VSS Q1 VSS 1
eq11 Q11 VSS Q1 VSS 1
eq13 Q13 VSS Q1 VSS 1
xcolumn15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 PCH_B SAE DGATE_N D15 Q15 VDDP VDDP VSS VSS sram_column

.ends sram256_grouped

* supplies
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddp vddp_src 0 {vddp}
rvddp vddp_src vddp 1
vsleep sleep_src 0 0
rsleep sleep_src sleep 100

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep vdda vddp 0 sram256_grouped

* Q loads
xload0 qload0 q0 vddp 0 sg13g2_inv_1
xload1 qload1 q1 vddp 0 sg13g2_inv_1
xload2 qload2 q2 vddp 0 sg13g2_inv_1
xload3 qload3 q3 vddp 0 sg13g2_inv_1
xload4 qload4 q4 vddp 0 sg13g2_inv_1
xload5 qload5 q5 vddp 0 sg13g2_inv_1
xload6 qload6 q6 vddp 0 sg13g2_inv_1
xload7 qload7 q7 vddp 0 sg13g2_inv_1
xload8 qload8 q8 vddp 0 sg13g2_inv_1
xload9 qload9 q9 vddp 0 sg13g2_inv_1
xload10 qload10 q10 vddp 0 sg13g2_inv_1
xload11 qload11 q11 vddp 0 sg13g2_inv_1
xload12 qload12 q12 vddp 0 sg13g2_inv_1
xload13 qload13 q13 vddp 0 sg13g2_inv_1
xload14 qload14 q14 vddp 0 sg13g2_inv_1
xload15 qload15 q15 vddp 0 sg13g2_inv_1

* inputs
vclk clk_src 0 pulse(0 {vddp} 9.925n 0.15n 0.15n 4.850n 10.0n)
rclk clk_src clk 100
vce ce_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp})
rce ce_src ce 100
vwe we_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 190.300n {vddp} 190.450n 0 200.300n 0 200.450n {vddp} 210.300n {vddp} 210.450n 0 220.300n 0 220.450n {vddp} 230.300n {vddp} 230.450n 0 240.300n 0 240.450n {vddp} 250.300n {vddp} 250.450n 0 260.300n 0 260.450n {vddp} 270.300n {vddp} 270.450n 0 280.300n 0 280.450n {vddp} 290.300n {vddp} 290.450n 0 300.300n 0 300.450n {vddp} 310.300n {vddp} 310.450n 0 320.300n 0 320.450n {vddp} 330.300n {vddp} 330.450n 0 340.300n 0 340.450n {vddp} 350.300n {vddp} 350.450n 0 360.300n 0 360.450n {vddp} 370.300n {vddp} 370.450n 0 380.300n 0 380.450n {vddp} 390.300n {vddp} 390.450n 0 400.300n 0 400.450n {vddp} 410.300n {vddp} 410.450n 0 420.300n 0 420.450n {vddp} 430.300n {vddp} 430.450n 0 440.300n 0 440.450n {vddp} 450.300n {vddp} 450.450n 0 460.300n 0 460.450n {vddp} 470.300n {vddp} 470.450n 0 480.300n 0 480.450n {vddp} 490.300n {vddp} 490.450n 0 500.300n 0 500.450n {vddp} 510.300n {vddp} 510.450n 0 670.300n 0 670.450n {vddp} 680.300n {vddp} 680.450n 0)
rwe we_src we 100
va0 a0_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0 670.300n 0 670.450n {vddp})
ra0 a0_src a0 100
va1 a1_src 0 pwl(0.000n 0 40.300n 0 40.450n {vddp} 60.300n {vddp} 60.450n 0 80.300n 0 80.450n {vddp} 100.300n {vddp} 100.450n 0 120.300n 0 120.450n {vddp} 140.300n {vddp} 140.450n 0 160.300n 0 160.450n {vddp} 190.300n {vddp} 190.450n 0 230.300n 0 230.450n {vddp} 270.300n {vddp} 270.450n 0 310.300n 0 310.450n {vddp} 350.300n {vddp} 350.450n 0 390.300n 0 390.450n {vddp} 430.300n {vddp} 430.450n 0 470.300n 0 470.450n {vddp} 530.300n {vddp} 530.450n 0 550.300n 0 550.450n {vddp} 570.300n {vddp} 570.450n 0 590.300n 0 590.450n {vddp} 610.300n {vddp} 610.450n 0 630.300n 0 630.450n {vddp} 650.300n {vddp} 650.450n 0)
ra1 a1_src a1 100
va2 a2_src 0 pwl(0.000n 0 60.300n 0 60.450n {vddp} 100.300n {vddp} 100.450n 0 140.300n 0 140.450n {vddp} 190.300n {vddp} 190.450n 0 270.300n 0 270.450n {vddp} 350.300n {vddp} 350.450n 0 430.300n 0 430.450n {vddp} 550.300n {vddp} 550.450n 0 590.300n 0 590.450n {vddp} 630.300n {vddp} 630.450n 0)
ra2 a2_src a2 100
va3 a3_src 0 pwl(0.000n 0 100.300n 0 100.450n {vddp} 190.300n {vddp} 190.450n 0 350.300n 0 350.450n {vddp} 590.300n {vddp} 590.450n 0)
ra3 a3_src a3 100
vd0 d0_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd0 d0_src d0 100
vd1 d1_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd1 d1_src d1 100
vd2 d2_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd2 d2_src d2 100
vd3 d3_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd3 d3_src d3 100
vd4 d4_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd4 d4_src d4 100
vd5 d5_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd5 d5_src d5 100
vd6 d6_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd6 d6_src d6 100
vd7 d7_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd7 d7_src d7 100
vd8 d8_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd8 d8_src d8 100
vd9 d9_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd9 d9_src d9 100
vd10 d10_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd10 d10_src d10 100
vd11 d11_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd11 d11_src d11 100
vd12 d12_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd12 d12_src d12 100
vd13 d13_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0)
rd13 d13_src d13 100
vd14 d14_src 0 pwl(0.000n 0 20.300n 0 20.450n {vddp} 30.300n {vddp} 30.450n 0 40.300n 0 40.450n {vddp} 50.300n {vddp} 50.450n 0 60.300n 0 60.450n {vddp} 70.300n {vddp} 70.450n 0 80.300n 0 80.450n {vddp} 90.300n {vddp} 90.450n 0 100.300n 0 100.450n {vddp} 110.300n {vddp} 110.450n 0 120.300n 0 120.450n {vddp} 130.300n {vddp} 130.450n 0 140.300n 0 140.450n {vddp} 150.300n {vddp} 150.450n 0 160.300n 0 160.450n {vddp} 170.300n {vddp} 170.450n 0 180.300n 0 180.450n {vddp} 190.300n {vddp} 190.450n 0 210.300n 0 210.450n {vddp} 230.300n {vddp} 230.450n 0 250.300n 0 250.450n {vddp} 270.300n {vddp} 270.450n 0 290.300n 0 290.450n {vddp} 310.300n {vddp} 310.450n 0 330.300n 0 330.450n {vddp} 350.300n {vddp} 350.450n 0 370.300n 0 370.450n {vddp} 390.300n {vddp} 390.450n 0 410.300n 0 410.450n {vddp} 430.300n {vddp} 430.450n 0 450.300n 0 450.450n {vddp} 470.300n {vddp} 470.450n 0 490.300n 0 490.450n {vddp} 510.300n {vddp} 510.450n 0 520.300n 0 520.450n {vddp} 530.300n {vddp} 530.450n 0 540.300n 0 540.450n {vddp} 550.300n {vddp} 550.450n 0 560.300n 0 560.450n {vddp} 570.300n {vddp} 570.450n 0 580.300n 0 580.450n {vddp} 590.300n {vddp} 590.450n 0 600.300n 0 600.450n {vddp} 610.300n {vddp} 610.450n 0 620.300n 0 620.450n {vddp} 630.300n {vddp} 630.450n 0 640.300n 0 640.450n {vddp} 650.300n {vddp} 650.450n 0 660.300n 0 660.450n {vddp})
rd14 d14_src d14 100
vd15 d15_src 0 pwl(0.000n 0 30.300n 0 30.450n {vddp} 40.300n {vddp} 40.450n 0 50.300n 0 50.450n {vddp} 60.300n {vddp} 60.450n 0 70.300n 0 70.450n {vddp} 80.300n {vddp} 80.450n 0 90.300n 0 90.450n {vddp} 100.300n {vddp} 100.450n 0 110.300n 0 110.450n {vddp} 120.300n {vddp} 120.450n 0 130.300n 0 130.450n {vddp} 140.300n {vddp} 140.450n 0 150.300n 0 150.450n {vddp} 160.300n {vddp} 160.450n 0 170.300n 0 170.450n {vddp} 180.300n {vddp} 180.450n 0 190.300n 0 190.450n {vddp} 210.300n {vddp} 210.450n 0 230.300n 0 230.450n {vddp} 250.300n {vddp} 250.450n 0 270.300n 0 270.450n {vddp} 290.300n {vddp} 290.450n 0 310.300n 0 310.450n {vddp} 330.300n {vddp} 330.450n 0 350.300n 0 350.450n {vddp} 370.300n {vddp} 370.450n 0 390.300n 0 390.450n {vddp} 410.300n {vddp} 410.450n 0 430.300n 0 430.450n {vddp} 450.300n {vddp} 450.450n 0 470.300n 0 470.450n {vddp} 490.300n {vddp} 490.450n 0 510.300n 0 510.450n {vddp} 520.300n {vddp} 520.450n 0 530.300n 0 530.450n {vddp} 540.300n {vddp} 540.450n 0 550.300n 0 550.450n {vddp} 560.300n {vddp} 560.450n 0 570.300n 0 570.450n {vddp} 580.300n {vddp} 580.450n 0 590.300n 0 590.450n {vddp} 600.300n {vddp} 600.450n 0 610.300n 0 610.450n {vddp} 620.300n {vddp} 620.450n 0 630.300n 0 630.450n {vddp} 640.300n {vddp} 640.450n 0 650.300n 0 650.450n {vddp} 660.300n {vddp} 660.450n 0 670.300n 0 670.450n {vddp})
rd15 d15_src d15 100

* array contents
.ic v(xdut.xcolumn0.xcell0_q)=0 v(xdut.xcolumn0.xcell0_qb)={vdd}
.ic v(xdut.xcolumn1.xcell0_q)={vdd} v(xdut.xcolumn1.xcell0_qb)=0
.ic v(xdut.xcolumn15.xcell0_q)={vdd} v(xdut.xcolumn15.xcell0_qb)=0
.ic v(xdut.xcolumn0.xcell1_q)={vdd} v(xdut.xcolumn0.xcell1_qb)=0
.ic v(xdut.xcolumn1.xcell1_q)=0 v(xdut.xcolumn1.xcell1_qb)={vdd}
.ic v(xdut.xcolumn15.xcell1_q)=0 v(xdut.xcolumn15.xcell1_qb)={vdd}
.ic v(xdut.xcolumn0.xcell2_q)=0 v(xdut.xcolumn0.xcell2_qb)={vdd}
.ic v(xdut.xcolumn1.xcell2_q)={vdd} v(xdut.xcolumn1.xcell2_qb)=0
.ic v(xdut.xcolumn15.xcell2_q)={vdd} v(xdut.xcolumn15.xcell2_qb)=0
.ic v(xdut.xcolumn0.xcell3_q)={vdd} v(xdut.xcolumn0.xcell3_qb)=0
.ic v(xdut.xcolumn1.xcell3_q)=0 v(xdut.xcolumn1.xcell3_qb)={vdd}
.ic v(xdut.xcolumn15.xcell3_q)=0 v(xdut.xcolumn15.xcell3_qb)={vdd}
.ic v(xdut.xcolumn0.xcell4_q)=0 v(xdut.xcolumn0.xcell4_qb)={vdd}
.ic v(xdut.xcolumn1.xcell4_q)={vdd} v(xdut.xcolumn1.xcell4_qb)=0
.ic v(xdut.xcolumn15.xcell4_q)={vdd} v(xdut.xcolumn15.xcell4_qb)=0
.ic v(xdut.xcolumn0.xcell5_q)={vdd} v(xdut.xcolumn0.xcell5_qb)=0
.ic v(xdut.xcolumn1.xcell5_q)=0 v(xdut.xcolumn1.xcell5_qb)={vdd}
.ic v(xdut.xcolumn15.xcell5_q)=0 v(xdut.xcolumn15.xcell5_qb)={vdd}
.ic v(xdut.xcolumn0.xcell6_q)=0 v(xdut.xcolumn0.xcell6_qb)={vdd}
.ic v(xdut.xcolumn1.xcell6_q)={vdd} v(xdut.xcolumn1.xcell6_qb)=0
.ic v(xdut.xcolumn15.xcell6_q)={vdd} v(xdut.xcolumn15.xcell6_qb)=0
.ic v(xdut.xcolumn0.xcell7_q)={vdd} v(xdut.xcolumn0.xcell7_qb)=0
.ic v(xdut.xcolumn1.xcell7_q)=0 v(xdut.xcolumn1.xcell7_qb)={vdd}
.ic v(xdut.xcolumn15.xcell7_q)=0 v(xdut.xcolumn15.xcell7_qb)={vdd}
.ic v(xdut.xcolumn0.xcell8_q)=0 v(xdut.xcolumn0.xcell8_qb)={vdd}
.ic v(xdut.xcolumn1.xcell8_q)={vdd} v(xdut.xcolumn1.xcell8_qb)=0
.ic v(xdut.xcolumn15.xcell8_q)={vdd} v(xdut.xcolumn15.xcell8_qb)=0
.ic v(xdut.xcolumn0.xcell9_q)={vdd} v(xdut.xcolumn0.xcell9_qb)=0
.ic v(xdut.xcolumn1.xcell9_q)=0 v(xdut.xcolumn1.xcell9_qb)={vdd}
.ic v(xdut.xcolumn15.xcell9_q)=0 v(xdut.xcolumn15.xcell9_qb)={vdd}
.ic v(xdut.xcolumn0.xcell10_q)=0 v(xdut.xcolumn0.xcell10_qb)={vdd}
.ic v(xdut.xcolumn1.xcell10_q)={vdd} v(xdut.xcolumn1.xcell10_qb)=0
.ic v(xdut.xcolumn15.xcell10_q)={vdd} v(xdut.xcolumn15.xcell10_qb)=0
.ic v(xdut.xcolumn0.xcell11_q)={vdd} v(xdut.xcolumn0.xcell11_qb)=0
.ic v(xdut.xcolumn1.xcell11_q)=0 v(xdut.xcolumn1.xcell11_qb)={vdd}
.ic v(xdut.xcolumn15.xcell11_q)=0 v(xdut.xcolumn15.xcell11_qb)={vdd}
.ic v(xdut.xcolumn0.xcell12_q)=0 v(xdut.xcolumn0.xcell12_qb)={vdd}
.ic v(xdut.xcolumn1.xcell12_q)={vdd} v(xdut.xcolumn1.xcell12_qb)=0
.ic v(xdut.xcolumn15.xcell12_q)={vdd} v(xdut.xcolumn15.xcell12_qb)=0
.ic v(xdut.xcolumn0.xcell13_q)={vdd} v(xdut.xcolumn0.xcell13_qb)=0
.ic v(xdut.xcolumn1.xcell13_q)=0 v(xdut.xcolumn1.xcell13_qb)={vdd}
.ic v(xdut.xcolumn15.xcell13_q)=0 v(xdut.xcolumn15.xcell13_qb)={vdd}
.ic v(xdut.xcolumn0.xcell14_q)=0 v(xdut.xcolumn0.xcell14_qb)={vdd}
.ic v(xdut.xcolumn1.xcell14_q)={vdd} v(xdut.xcolumn1.xcell14_qb)=0
.ic v(xdut.xcolumn15.xcell14_q)={vdd} v(xdut.xcolumn15.xcell14_qb)=0
.ic v(xdut.xcolumn0.xcell15_q)={vdd} v(xdut.xcolumn0.xcell15_qb)=0
.ic v(xdut.xcolumn1.xcell15_q)=0 v(xdut.xcolumn1.xcell15_qb)={vdd}
.ic v(xdut.xcolumn15.xcell15_q)=0 v(xdut.xcolumn15.xcell15_qb)={vdd}

.save v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)

.options klu

.control
set num_threads=1
option chgtol=2e-14
tran 1n 700.5n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(vdda) v(vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.endc
.end
