* msc_bias: threshold-referenced current with start-up, VBP, VBN and VMID
.subckt msc_bias EN VBP VBN VMID VDD VSS

* enable inverter
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size

* threshold reference
* Every device whose offset reaches the ring current is a group of single-fin instances. The mirrors
* run near weak inversion, where 10 mV of offset on one of them moved the ring current by 18 to 24%
* at tt, and only separate instances average their offsets down. Each group is simulated as one
* device of its total fins whose offset is the mean of the instances' offsets.
* The core current is the gate voltage of Nref over Rs. It falls slightly at ff and at
* high temperature, where the ring is fast at a given current, and it goes as 1/R
* instead of the 1/R^2 of a constant-gm cell, since the capacitors move with the resistors.
Nref GATE SRC VSS VSS nmos_slvt l=40n nfin=2 $ group of 2 instances of 1 fin, offset drawn with sigma/sqrt(2), about 4 uA a fin, near strong inversion, so its gate voltage rises at ss
Nfol PG GATE SRC VSS nmos_slvt l=40n nfin=32 $ wide follower in weak inversion keeps GATE under VDD by 0.1 V at ss, 0.665 V, -40 C
Rs SRC VSS {37k*res_scale} $ sets about 8.5 uA in the core and 1.9 mA in the main source at tt
Npg PG PG VDD VDD pmos_slvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), low threshold leaves the follower 80 mV of drain voltage at ss, 0.665 V, -40 C
Nload GATE PG VDD VDD pmos_slvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), matches Npg, so Nref carries the core current

* outputs
Nout VBN PG VDD VDD pmos_slvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), matches Npg
Nmn1 VBN VBN VSS VSS nmos_lvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), VBN at the density the charge pump expects, near 0.29 V at tt
Nmn2 VBP VBN VSS VSS nmos_lvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), matches Nmn1
Nmp1 VBP VBP VDD VDD pmos_lvt l=40n nfin=8 $ group of 8 instances of 1 fin, offset drawn with sigma/sqrt(8), diode at the density of the ring and DAC sources

* start-up
Nsup1 SU ENB SU2 VDD pmos_lvt l=40n nfin=1 $ weak stack of three, a few uA while running
Nsup2 SU2 ENB SU3 VDD pmos_lvt l=40n nfin=1 $ weak stack of three, a few uA while running
Nsup3 SU3 ENB VDD VDD pmos_lvt l=40n nfin=1 $ weak stack of three, a few uA while running
Nsdn SU VBN VSS VSS nmos_lvt l=20n nfin=16 $ holds SU low once VBN is up, also at ff and -40 C
Nsoff SU ENB VSS VSS nmos_lvt l=20n nfin=2 $ holds SU low while disabled
Nsu PG SU VSS VSS nmos_lvt l=20n nfin=2 $ pulls PG down until the core conducts

* power-down
Noffg PG EN VDD VDD pmos_lvt l=20n nfin=2 $ parks PG at VDD while disabled
Noffp VBP EN VDD VDD pmos_lvt l=20n nfin=2 $ parks VBP at VDD while disabled
Noffn VBN ENB VSS VSS nmos_lvt l=20n nfin=2 $ parks VBN at VSS while disabled

* VMID
Nmidn VMID VBN VSS VSS nmos_lvt l=40n nfin=16 $ twice the core current keeps VMID stiff
Nmidp VMID VMID VDD VDD pmos_lvt l=40n nfin=16 $ trim device type and length at the VBP density, so VMID sits near VBP

* supply filter on VBP
Cbp VBP VDD {1p*cap_scale} $ holds VBP against gate kickback from the sources

* wire loads
Cw_enb ENB VSS {0.15f*cap_scale*wire_scale}
Cw_src SRC VSS {0.15f*cap_scale*wire_scale}
Cw_gate GATE VSS {0.15f*cap_scale*wire_scale}
Cw_pg PG VSS {0.15f*cap_scale*wire_scale}
Cw_su SU VSS {0.15f*cap_scale*wire_scale}
Cw_su2 SU2 VSS {0.15f*cap_scale*wire_scale}
Cw_su3 SU3 VSS {0.15f*cap_scale*wire_scale}
.ends msc_bias
