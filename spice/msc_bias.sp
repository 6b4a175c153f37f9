* msc_bias: threshold-referenced current with start-up, VBP, VBN and VMID
.subckt msc_bias EN VBP VBN VMID VDD VSS

* enable inverter
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=2 $ logic input, kit size
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=2 $ logic input, kit size

* threshold reference
* Every device whose offset reaches the ring current is split into single-fin instances. The mirrors
* run near weak inversion, where 10 mV of offset on one of them moved the ring current by 18 to 24%
* at tt, and only separate instances average their offsets down.
* The core current is the gate voltage of Nref over Rs. It falls slightly at ff and at
* high temperature, where the ring is fast at a given current, and it goes as 1/R
* instead of the 1/R^2 of a constant-gm cell, since the capacitors move with the resistors.
Nref_0 GATE SRC VSS VSS nmos_slvt l=40n nfin=1 $ about 4 uA a fin, near strong inversion, so its gate voltage rises at ss
Nref_1 GATE SRC VSS VSS nmos_slvt l=40n nfin=1 $ two single fins average the offset
Nfol PG GATE SRC VSS nmos_slvt l=40n nfin=32 $ wide follower in weak inversion keeps GATE under VDD by 0.1 V at ss, 0.665 V, -40 C
Rs SRC VSS {37k*res_scale} $ sets about 8.5 uA in the core and 1.9 mA in the main source at tt
Npg_0 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ low threshold leaves the follower 80 mV of drain voltage at ss, 0.665 V, -40 C
Npg_1 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_2 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_3 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_4 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_5 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_6 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Npg_7 PG PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_0 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ matches Npg, so Nref carries the core current
Nload_1 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_2 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_3 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_4 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_5 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_6 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nload_7 GATE PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset

* outputs
Nout_0 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ matches Npg
Nout_1 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_2 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_3 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_4 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_5 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_6 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nout_7 VBN PG VDD VDD pmos_slvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_0 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ VBN at the density the charge pump expects, near 0.29 V at tt
Nmn1_1 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_2 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_3 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_4 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_5 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_6 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn1_7 VBN VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_0 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ matches Nmn1
Nmn2_1 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_2 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_3 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_4 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_5 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_6 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmn2_7 VBP VBN VSS VSS nmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_0 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ diode at the density of the ring and DAC sources
Nmp1_1 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_2 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_3 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_4 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_5 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_6 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset
Nmp1_7 VBP VBP VDD VDD pmos_lvt l=40n nfin=1 $ eight single fins average the offset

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
