* msc_fdac: 9-bit PMOS current DAC into VTOP, unit cells for the top four bits
.subckt msc_fdac D0 D1 D2 D3 D4 D5 D6 D7 D8 VBP VTOP VDD VSS

* input inverters
Ninn0 DB0 D0 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp0 DB0 D0 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn1 DB1 D1 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp1 DB1 D1 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn2 DB2 D2 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp2 DB2 D2 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn3 DB3 D3 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp3 DB3 D3 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn4 DB4 D4 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp4 DB4 D4 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn5 DB5 D5 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp5 DB5 D5 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn6 DB6 D6 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp6 DB6 D6 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn7 DB7 D7 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp7 DB7 D7 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size
Ninn8 DB8 D8 VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Ninp8 DB8 D8 VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size

* binary bits 0 to 4
Nsrc0_0 STK0_0 VBP VDD VDD pmos_lvt l=40n nfin=3 $ stack of 4 at 3 fins gives 1 LSB
Nsrc0_1 STK0_1 VBP STK0_0 VDD pmos_lvt l=40n nfin=3 $ stack of 4 at 3 fins gives 1 LSB
Nsrc0_2 STK0_2 VBP STK0_1 VDD pmos_lvt l=40n nfin=3 $ stack of 4 at 3 fins gives 1 LSB
Nsrc0_3 CELL0 VBP STK0_2 VDD pmos_lvt l=40n nfin=3 $ stack of 4 at 3 fins gives 1 LSB
Nsw0 VTOP DB0 CELL0 VDD pmos_lvt l=20n nfin=1 $ a few mV of drop at the bit current
Nsrc1_0 STK1_0 VBP VDD VDD pmos_lvt l=40n nfin=3 $ stack of 2 at 3 fins gives 2 LSB
Nsrc1_1 CELL1 VBP STK1_0 VDD pmos_lvt l=40n nfin=3 $ stack of 2 at 3 fins gives 2 LSB
Nsw1 VTOP DB1 CELL1 VDD pmos_lvt l=20n nfin=1 $ a few mV of drop at the bit current
Nsrc2 CELL2 VBP VDD VDD pmos_lvt l=40n nfin=3 $ 4 LSB, 3 of the unit cell's 24 fins
Nsw2 VTOP DB2 CELL2 VDD pmos_lvt l=20n nfin=1 $ a few mV of drop at the bit current
Nsrc3 CELL3 VBP VDD VDD pmos_lvt l=40n nfin=6 $ 8 LSB, 6 of the unit cell's 24 fins
Nsw3 VTOP DB3 CELL3 VDD pmos_lvt l=20n nfin=2 $ a few mV of drop at the bit current
Nsrc4 CELL4 VBP VDD VDD pmos_lvt l=40n nfin=12 $ 16 LSB, 12 of the unit cell's 24 fins
Nsw4 VTOP DB4 CELL4 VDD pmos_lvt l=20n nfin=4 $ a few mV of drop at the bit current

* Every unit cell is a source into its own node and a switch to VTOP. The cells of one bit are
* simulated as one pair of their total fins through one node, each device's offset drawn as the mean
* of its cells' offsets.

* bit 5, 1 unit cell
Nsrc5 UNIT5 VBP VDD VDD pmos_lvt l=40n nfin=24 $ 32 LSB, sets a span near 13% of the frequency
Nsw5 VTOP DB5 UNIT5 VDD pmos_lvt l=20n nfin=8 $ a few mV of drop at the cell current

* bit 6, 2 unit cells
Nsrc6 UNIT6 VBP VDD VDD pmos_lvt l=40n nfin=48 $ group of 2 instances of 24 fins, each on its own UNIT6, offset drawn with sigma/sqrt(2), 32 LSB a cell, sets a span near 13% of the frequency
Nsw6 VTOP DB6 UNIT6 VDD pmos_lvt l=20n nfin=16 $ group of 2 instances of 8 fins, each on its own UNIT6, offset drawn with sigma/sqrt(2), a few mV of drop at the cell current

* bit 7, 4 unit cells
Nsrc7 UNIT7 VBP VDD VDD pmos_lvt l=40n nfin=96 $ group of 4 instances of 24 fins, each on its own UNIT7, offset drawn with sigma/sqrt(4), 32 LSB a cell, sets a span near 13% of the frequency
Nsw7 VTOP DB7 UNIT7 VDD pmos_lvt l=20n nfin=32 $ group of 4 instances of 8 fins, each on its own UNIT7, offset drawn with sigma/sqrt(4), a few mV of drop at the cell current

* bit 8, 8 unit cells
Nsrc8 UNIT8 VBP VDD VDD pmos_lvt l=40n nfin=192 $ group of 8 instances of 24 fins, each on its own UNIT8, offset drawn with sigma/sqrt(8), 32 LSB a cell, sets a span near 13% of the frequency
Nsw8 VTOP DB8 UNIT8 VDD pmos_lvt l=20n nfin=64 $ group of 8 instances of 8 fins, each on its own UNIT8, offset drawn with sigma/sqrt(8), a few mV of drop at the cell current

* wire loads
Cw_db0 DB0 VSS {0.15f*cap_scale*wire_scale}
Cw_db1 DB1 VSS {0.15f*cap_scale*wire_scale}
Cw_db2 DB2 VSS {0.15f*cap_scale*wire_scale}
Cw_db3 DB3 VSS {0.15f*cap_scale*wire_scale}
Cw_db4 DB4 VSS {0.15f*cap_scale*wire_scale}
Cw_db5 DB5 VSS {0.15f*cap_scale*wire_scale}
Cw_db6 DB6 VSS {0.15f*cap_scale*wire_scale}
Cw_db7 DB7 VSS {0.15f*cap_scale*wire_scale}
Cw_db8 DB8 VSS {0.15f*cap_scale*wire_scale}
Cw_stk0_0 STK0_0 VSS {0.15f*cap_scale*wire_scale}
Cw_stk0_1 STK0_1 VSS {0.15f*cap_scale*wire_scale}
Cw_stk0_2 STK0_2 VSS {0.15f*cap_scale*wire_scale}
Cw_cell0 CELL0 VSS {0.15f*cap_scale*wire_scale}
Cw_stk1_0 STK1_0 VSS {0.15f*cap_scale*wire_scale}
Cw_cell1 CELL1 VSS {0.15f*cap_scale*wire_scale}
Cw_cell2 CELL2 VSS {0.15f*cap_scale*wire_scale}
Cw_cell3 CELL3 VSS {0.15f*cap_scale*wire_scale}
Cw_cell4 CELL4 VSS {0.15f*cap_scale*wire_scale}
Cw_unit5 UNIT5 VSS {0.15f*cap_scale*wire_scale}
Cw_unit6 UNIT6 VSS {0.3f*cap_scale*wire_scale} $ one wire a cell
Cw_unit7 UNIT7 VSS {0.6f*cap_scale*wire_scale} $ one wire a cell
Cw_unit8 UNIT8 VSS {1.2f*cap_scale*wire_scale} $ one wire a cell
.ends msc_fdac
