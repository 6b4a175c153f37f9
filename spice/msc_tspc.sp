* msc_tspc: divide-by-8 from three TSPC toggle stages with reset
.subckt msc_tspc TAP RST CLK_DIV VDD VSS

* stage 1, clocked by TAP
* TAP keeps running in reset, so this stage needs the header and the X1 clamp. Stages 2 and 3
* see their clock held low and only need Q clamped.
Nprst1 R1 RST VDD VDD pmos_lvt l=20n nfin=4 $ reset header, wide so three series PMOS still charge X1 in half of a 9.6 GHz cycle
Npd1 A1 Q1 R1 VDD pmos_lvt l=20n nfin=4 $ series pull-up of X1, same width as the header
Npc1 X1 TAP A1 VDD pmos_lvt l=20n nfin=4 $ series pull-up of X1, same width as the header
Nnd1 X1 Q1 VSS VSS nmos_lvt l=20n nfin=2 $ single device pulls X1 down
Nxr1 X1 RST VSS VSS nmos_lvt l=20n nfin=1 $ holds X1 low in reset
Npy1 Y1 TAP VDD VDD pmos_lvt l=20n nfin=2 $ precharges Y1 in the low phase
Nnx1 Y1 X1 B1 VSS nmos_lvt l=20n nfin=3 $ two NMOS in series must discharge Y1 within the high phase
Nnc1 B1 TAP VSS VSS nmos_lvt l=20n nfin=3 $ two NMOS in series must discharge Y1 within the high phase
Npq1 Q1 Y1 VDD VDD pmos_lvt l=20n nfin=2 $ drives Q1 high
Nnq1 Q1 TAP C1 VSS nmos_lvt l=20n nfin=3 $ series pull-down of Q1
Nny1 C1 Y1 VSS VSS nmos_lvt l=20n nfin=3 $ series pull-down of Q1
Nnr1 Q1 RST VSS VSS nmos_lvt l=20n nfin=1 $ keeps Q1 low through reset
* If TAP stops high in reset, Y1 has no DC path and leaks low, and Q1 then fights Nnr1 at mid-supply
* (about 100 uA at ff_cold), so Y1 is held high through reset.
Nyr1 Y1 RSTB VDD VDD pmos_lvt l=20n nfin=1 $ holds Y1 high in reset, smallest device on the fast node
Nrsp RSTB RST VDD VDD pmos_lvt l=20n nfin=1 $ static reset inverter, minimum size
Nrsn RSTB RST VSS VSS nmos_lvt l=20n nfin=1 $ static reset inverter, minimum size

* stage 2, clocked by Q1
Npd2 A2 Q2 VDD VDD pmos_lvt l=20n nfin=1 $ at most 4.8 GHz, so one fin is enough
Npc2 X2 Q1 A2 VDD pmos_lvt l=20n nfin=1 $ at most 4.8 GHz, so one fin is enough
Nnd2 X2 Q2 VSS VSS nmos_lvt l=20n nfin=1 $ at most 4.8 GHz, so one fin is enough
Npy2 Y2 Q1 VDD VDD pmos_lvt l=20n nfin=1 $ precharges Y2
Nnx2 Y2 X2 B2 VSS nmos_lvt l=20n nfin=2 $ series pair discharges Y2
Nnc2 B2 Q1 VSS VSS nmos_lvt l=20n nfin=2 $ series pair discharges Y2
Npq2 Q2 Y2 VDD VDD pmos_lvt l=20n nfin=1 $ drives Q2 high
Nnq2 Q2 Q1 C2 VSS nmos_lvt l=20n nfin=2 $ series pull-down of Q2
Nny2 C2 Y2 VSS VSS nmos_lvt l=20n nfin=2 $ series pull-down of Q2
Nnr2 Q2 RST VSS VSS nmos_lvt l=20n nfin=1 $ keeps Q2 low through reset, its clock Q1 is then held low

* stage 3, clocked by Q2
Npd3 A3 Q3 VDD VDD pmos_lvt l=20n nfin=1 $ at most 2.4 GHz, minimum size
Npc3 X3 Q2 A3 VDD pmos_lvt l=20n nfin=1 $ at most 2.4 GHz, minimum size
Nnd3 X3 Q3 VSS VSS nmos_lvt l=20n nfin=1 $ at most 2.4 GHz, minimum size
Npy3 Y3 Q2 VDD VDD pmos_lvt l=20n nfin=1 $ precharges Y3
Nnx3 Y3 X3 B3 VSS nmos_lvt l=20n nfin=1 $ at most 2.4 GHz, minimum size
Nnc3 B3 Q2 VSS VSS nmos_lvt l=20n nfin=1 $ at most 2.4 GHz, minimum size
Npq3 Q3 Y3 VDD VDD pmos_lvt l=20n nfin=1 $ drives Q3 high
Nnq3 Q3 Q2 C3 VSS nmos_lvt l=20n nfin=1 $ series pull-down of Q3
Nny3 C3 Y3 VSS VSS nmos_lvt l=20n nfin=1 $ series pull-down of Q3
Nnr3 Q3 RST VSS VSS nmos_lvt l=20n nfin=1 $ keeps Q3 low through reset

* output buffer
Npo1 QB Q3 VDD VDD pmos_lvt l=20n nfin=1 $ isolates the dynamic Q3 node from the load
Nno1 QB Q3 VSS VSS nmos_lvt l=20n nfin=1 $ isolates the dynamic Q3 node from the load
Npo2 CLK_DIV QB VDD VDD pmos_lvt l=20n nfin=3 $ drives the logic's input and its route
Nno2 CLK_DIV QB VSS VSS nmos_lvt l=20n nfin=3 $ drives the logic's input and its route

* wire loads
Cw_r1 R1 VSS {0.15f*cap_scale*wire_scale}
Cw_a1 A1 VSS {0.15f*cap_scale*wire_scale}
Cw_x1 X1 VSS {0.15f*cap_scale*wire_scale}
Cw_y1 Y1 VSS {0.15f*cap_scale*wire_scale}
Cw_b1 B1 VSS {0.15f*cap_scale*wire_scale}
Cw_c1 C1 VSS {0.15f*cap_scale*wire_scale}
Cw_q1 Q1 VSS {0.15f*cap_scale*wire_scale}
Cw_a2 A2 VSS {0.15f*cap_scale*wire_scale}
Cw_x2 X2 VSS {0.15f*cap_scale*wire_scale}
Cw_y2 Y2 VSS {0.15f*cap_scale*wire_scale}
Cw_b2 B2 VSS {0.15f*cap_scale*wire_scale}
Cw_c2 C2 VSS {0.15f*cap_scale*wire_scale}
Cw_q2 Q2 VSS {0.15f*cap_scale*wire_scale}
Cw_a3 A3 VSS {0.15f*cap_scale*wire_scale}
Cw_x3 X3 VSS {0.15f*cap_scale*wire_scale}
Cw_y3 Y3 VSS {0.15f*cap_scale*wire_scale}
Cw_b3 B3 VSS {0.15f*cap_scale*wire_scale}
Cw_c3 C3 VSS {0.15f*cap_scale*wire_scale}
Cw_q3 Q3 VSS {0.15f*cap_scale*wire_scale}
Cw_qb QB VSS {0.15f*cap_scale*wire_scale}
.ends msc_tspc
