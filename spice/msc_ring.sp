* msc_ring: three-stage starved ring on VTOP with a 4-bit bank on every node
.subckt msc_ring VTOP VBP BAND0 BAND1 BAND2 BAND3 P1 P2 P3 VDD VSS

* main source
Nsrc VTOP VBP VDD VDD pmos_lvt l=40n nfin=1800 $ group of 20 instances of 90 fins, offset drawn with sigma/sqrt(20), about 1.1 uA a fin, low enough for saturation at ss_hot

* The inverter PMOS bulks sit on VTOP, their own source rail, so the starved stages see no body effect.
* Keep each stage group whole, because the pulse generator copies one as its replica.
* An open bit's plate is tied to its own node by a PMOS on the same BAND line. A floating plate was
* pumped by the swing through the off switch and moved the period for 10 ns after a band change, and a
* hold to a rail loaded the node through the plate.

* stage 1, P3 to P1
Nn1 P1 P3 VSS VSS nmos_lvt l=40n nfin=480 $ holds VTOP near 0.43 V at the main current, 40n for flicker
Np1 P1 P3 VTOP VTOP pmos_lvt l=40n nfin=800 $ weaker PMOS at 1.7 times the NMOS fins
Cf1 P1 VSS {76f*cap_scale} $ fixed load puts band 0 near 9.5 GHz
Cb1_0 P1 bank1_0 {13.7f*cap_scale} $ unit of about 6% of band 0
Nsw1_0 bank1_0 BAND0 VSS VSS nmos_lvt l=20n nfin=16 $ switch time constant near 4 ps
Nsh1_0 P1 BAND0 bank1_0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cb1_1 P1 bank1_1 {27.4f*cap_scale} $ 2 units
Nsw1_1 bank1_1 BAND1 VSS VSS nmos_lvt l=20n nfin=32 $ switch time constant near 4 ps
Nsh1_1 P1 BAND1 bank1_1 VDD pmos_lvt l=20n nfin=2 $ fins in step with the unit count
Cb1_2 P1 bank1_2 {54.8f*cap_scale} $ 4 units
Nsw1_2 bank1_2 BAND2 VSS VSS nmos_lvt l=20n nfin=64 $ switch time constant near 4 ps
Nsh1_2 P1 BAND2 bank1_2 VDD pmos_lvt l=20n nfin=4 $ fins in step with the unit count
Cb1_3 P1 bank1_3 {109.6f*cap_scale} $ 8 units
Nsw1_3 bank1_3 BAND3 VSS VSS nmos_lvt l=20n nfin=128 $ switch time constant near 4 ps
Nsh1_3 P1 BAND3 bank1_3 VDD pmos_lvt l=20n nfin=8 $ fins in step with the unit count
Cw_bank1_0 bank1_0 VSS {0.15f*cap_scale*wire_scale}
Cw_bank1_1 bank1_1 VSS {0.15f*cap_scale*wire_scale}
Cw_bank1_2 bank1_2 VSS {0.15f*cap_scale*wire_scale}
Cw_bank1_3 bank1_3 VSS {0.15f*cap_scale*wire_scale}

* stage 2, P1 to P2
Nn2 P2 P1 VSS VSS nmos_lvt l=40n nfin=480 $ holds VTOP near 0.43 V at the main current, 40n for flicker
Np2 P2 P1 VTOP VTOP pmos_lvt l=40n nfin=800 $ weaker PMOS at 1.7 times the NMOS fins
Cf2 P2 VSS {76f*cap_scale} $ fixed load puts band 0 near 9.5 GHz
Cb2_0 P2 bank2_0 {13.7f*cap_scale} $ unit of about 6% of band 0
Nsw2_0 bank2_0 BAND0 VSS VSS nmos_lvt l=20n nfin=16 $ switch time constant near 4 ps
Nsh2_0 P2 BAND0 bank2_0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cb2_1 P2 bank2_1 {27.4f*cap_scale} $ 2 units
Nsw2_1 bank2_1 BAND1 VSS VSS nmos_lvt l=20n nfin=32 $ switch time constant near 4 ps
Nsh2_1 P2 BAND1 bank2_1 VDD pmos_lvt l=20n nfin=2 $ fins in step with the unit count
Cb2_2 P2 bank2_2 {54.8f*cap_scale} $ 4 units
Nsw2_2 bank2_2 BAND2 VSS VSS nmos_lvt l=20n nfin=64 $ switch time constant near 4 ps
Nsh2_2 P2 BAND2 bank2_2 VDD pmos_lvt l=20n nfin=4 $ fins in step with the unit count
Cb2_3 P2 bank2_3 {109.6f*cap_scale} $ 8 units
Nsw2_3 bank2_3 BAND3 VSS VSS nmos_lvt l=20n nfin=128 $ switch time constant near 4 ps
Nsh2_3 P2 BAND3 bank2_3 VDD pmos_lvt l=20n nfin=8 $ fins in step with the unit count
Cw_bank2_0 bank2_0 VSS {0.15f*cap_scale*wire_scale}
Cw_bank2_1 bank2_1 VSS {0.15f*cap_scale*wire_scale}
Cw_bank2_2 bank2_2 VSS {0.15f*cap_scale*wire_scale}
Cw_bank2_3 bank2_3 VSS {0.15f*cap_scale*wire_scale}

* stage 3, P2 to P3
Nn3 P3 P2 VSS VSS nmos_lvt l=40n nfin=480 $ holds VTOP near 0.43 V at the main current, 40n for flicker
Np3 P3 P2 VTOP VTOP pmos_lvt l=40n nfin=800 $ weaker PMOS at 1.7 times the NMOS fins
Cf3 P3 VSS {76f*cap_scale} $ fixed load puts band 0 near 9.5 GHz
Cb3_0 P3 bank3_0 {13.7f*cap_scale} $ unit of about 6% of band 0
Nsw3_0 bank3_0 BAND0 VSS VSS nmos_lvt l=20n nfin=16 $ switch time constant near 4 ps
Nsh3_0 P3 BAND0 bank3_0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cb3_1 P3 bank3_1 {27.4f*cap_scale} $ 2 units
Nsw3_1 bank3_1 BAND1 VSS VSS nmos_lvt l=20n nfin=32 $ switch time constant near 4 ps
Nsh3_1 P3 BAND1 bank3_1 VDD pmos_lvt l=20n nfin=2 $ fins in step with the unit count
Cb3_2 P3 bank3_2 {54.8f*cap_scale} $ 4 units
Nsw3_2 bank3_2 BAND2 VSS VSS nmos_lvt l=20n nfin=64 $ switch time constant near 4 ps
Nsh3_2 P3 BAND2 bank3_2 VDD pmos_lvt l=20n nfin=4 $ fins in step with the unit count
Cb3_3 P3 bank3_3 {109.6f*cap_scale} $ 8 units
Nsw3_3 bank3_3 BAND3 VSS VSS nmos_lvt l=20n nfin=128 $ switch time constant near 4 ps
Nsh3_3 P3 BAND3 bank3_3 VDD pmos_lvt l=20n nfin=8 $ fins in step with the unit count
Cw_bank3_0 bank3_0 VSS {0.15f*cap_scale*wire_scale}
Cw_bank3_1 bank3_1 VSS {0.15f*cap_scale*wire_scale}
Cw_bank3_2 bank3_2 VSS {0.15f*cap_scale*wire_scale}
Cw_bank3_3 bank3_3 VSS {0.15f*cap_scale*wire_scale}

.ends msc_ring
