* msc_pulsegen: injection pulse and latch clock from each rising reference edge
.subckt msc_pulsegen CLK_REF INJ_EN VTOP BAND0 BAND1 BAND2 BAND3 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 SKEW6 SKEW7
+ INJ_P INJ_N LCLK VDD VSS

* reference inverters
Nref_n ref_n CLK_REF VSS VSS nmos_lvt l=20n nfin=3 $ light load on CLK_REF, fanout 4 into ref_b
Nref_p ref_n CLK_REF VDD VDD pmos_lvt l=20n nfin=4 $ light load on CLK_REF, fanout 4 into ref_b
Nrefb_n ref_b ref_n VSS VSS nmos_lvt l=20n nfin=12 $ drives both shaping stages, ls is a quarter-scale stage
Nrefb_p ref_b ref_n VDD VDD pmos_lvt l=20n nfin=16 $ drives both shaping stages, ls is a quarter-scale stage

* replica supplies
* The replicas take their charge from VDD through PMOS followers of a diode on VTOP, not from VTOP.
* Fed from VTOP through an RC they slowed the ring for three periods after each reference edge
* (162, 160 and 158 ps against 156 ps at tt), which set the reference spur near -23 dBc. fg holds
* the mean VTOP less a gate voltage, and each follower adds a matched one back. Each rail has its own
* follower, so the latch clock stages' charge never reaches the pulse replica.
Npd fg fg VTOP VTOP pmos_lvt l=40n nfin=2 $ level shift, its small current drawn steadily from VTOP
Rpd fg VSS {16k*res_scale} $ diode current
Cfg fg VSS {0.5p*cap_scale} $ fg follows the mean VTOP, not its ripple within a cycle
Nfr VSS fg vrep vrep pmos_lvt l=40n nfin=29 $ vrep about 5 mV under the mean VTOP at tt
Rpr VDD vrep {3.9k*res_scale} $ pull-up above the pulse replica's mean draw
Crep vrep VSS {1p*cap_scale} $ carries vrep through one edge
Nfc VSS fg vclk vclk pmos_lvt l=40n nfin=20 $ vclk about 10 mV under the mean VTOP at tt
Rpc VDD vclk {3.9k*res_scale} $ pull-up above the latch clock stages' mean draw
Cclk vclk VSS {1p*cap_scale} $ keeps the dip of an ls edge near 15 mV

* pulse replica stages
* Every stage copies stage 1 of the ring at 1/20 of its fins and 1/23.5 of its capacitors, less a
* fixed part that makes up for the replica's larger share of device and wire load, so its delay
* follows td over band. rp only shapes the reference edge. The pulse starts on the fall of r3 and
* ends on the rise of r4, three and a half stage delays after the LCLK edge on lr.
* An open bit's plate is tied to its node by a PMOS on the same BAND line, as in the ring. A tie
* adds about 0.01 fF to its node while the bit is closed and 0.035 fF while it is open, 0.045 to
* 0.14 fF a stage from band 15 to band 0, and the 0.09 fF of a middle band comes off the fixed part.
Nrp_n rp ref_b VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20, shapes the edge into r0
Nrp_p rp ref_b vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Crp rp VSS {1.214f*cap_scale} $ ring fixed capacitor over 23.5, less 2.02 fF of device load
Crp_b0 rp rp_k0 {0.583f*cap_scale} $ ring bank bit over 23.5
Nrp_s0 rp_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ ring switch over 20, at least one fin
Nrp_sh0 rp BAND0 rp_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Crp_b1 rp rp_k1 {1.166f*cap_scale} $ ring bank bit over 23.5
Nrp_s1 rp_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 $ ring switch over 20, at least one fin
Nrp_sh1 rp BAND1 rp_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Crp_b2 rp rp_k2 {2.332f*cap_scale} $ ring bank bit over 23.5
Nrp_s2 rp_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 20, at least one fin
Nrp_sh2 rp BAND2 rp_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Crp_b3 rp rp_k3 {4.664f*cap_scale} $ ring bank bit over 23.5
Nrp_s3 rp_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 20, at least one fin
Nrp_sh3 rp BAND3 rp_k3 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one

Nr0_n r0 rp VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20
Nr0_p r0 rp vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Cr0 r0 VSS {1.214f*cap_scale} $ ring fixed capacitor over 23.5, less 2.02 fF of device load
Cr0_b0 r0 r0_k0 {0.583f*cap_scale} $ ring bank bit over 23.5
Nr0_s0 r0_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ ring switch over 20, at least one fin
Nr0_sh0 r0 BAND0 r0_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cr0_b1 r0 r0_k1 {1.166f*cap_scale} $ ring bank bit over 23.5
Nr0_s1 r0_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 $ ring switch over 20, at least one fin
Nr0_sh1 r0 BAND1 r0_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr0_b2 r0 r0_k2 {2.332f*cap_scale} $ ring bank bit over 23.5
Nr0_s2 r0_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 20, at least one fin
Nr0_sh2 r0 BAND2 r0_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr0_b3 r0 r0_k3 {4.664f*cap_scale} $ ring bank bit over 23.5
Nr0_s3 r0_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 20, at least one fin
Nr0_sh3 r0 BAND3 r0_k3 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one

* r1 carries 3 times the replica capacitors, which delays the pulse against the latch clock and,
* with Clead, brings the detector null into the SKEW range at every corner. The delay is kept in a
* replica stage on vrep rather than in VDD gates, so that it follows the ring over the corners.
Nr1_n r1 r0 VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20
Nr1_p r1 r0 vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Cr1 r1 VSS {7.68f*cap_scale} $ ring fixed capacitor over 7.833, less 2.02 fF of device load
Cr1_b0 r1 r1_k0 {1.749f*cap_scale} $ ring bank bit over 7.833
Nr1_s0 r1_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ time constant near 8 ps, ff_cold had no operating point with 2 fins
Nr1_sh0 r1 BAND0 r1_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cr1_b1 r1 r1_k1 {3.498f*cap_scale} $ ring bank bit over 7.833
Nr1_s1 r1_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=3 $ time constant near 6 ps, kept from the 1.75 version
Nr1_sh1 r1 BAND1 r1_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr1_b2 r1 r1_k2 {6.996f*cap_scale} $ ring bank bit over 7.833
Nr1_s2 r1_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=6 $ time constant near 6 ps, kept from the 1.75 version
Nr1_sh2 r1 BAND2 r1_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr1_b3 r1 r1_k3 {13.99f*cap_scale} $ ring bank bit over 7.833
Nr1_s3 r1_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=11 $ time constant near 6 ps, kept from the 1.75 version
Nr1_sh3 r1 BAND3 r1_k3 VDD pmos_lvt l=20n nfin=1 $ one fin, as on the ring's 13.7 fF unit

Nr2_n r2 r1 VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20
Nr2_p r2 r1 vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Cr2 r2 VSS {1.214f*cap_scale} $ ring fixed capacitor over 23.5, less 2.02 fF of device load
Cr2_b0 r2 r2_k0 {0.583f*cap_scale} $ ring bank bit over 23.5
Nr2_s0 r2_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ ring switch over 20, at least one fin
Nr2_sh0 r2 BAND0 r2_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cr2_b1 r2 r2_k1 {1.166f*cap_scale} $ ring bank bit over 23.5
Nr2_s1 r2_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 $ ring switch over 20, at least one fin
Nr2_sh1 r2 BAND1 r2_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr2_b2 r2 r2_k2 {2.332f*cap_scale} $ ring bank bit over 23.5
Nr2_s2 r2_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 20, at least one fin
Nr2_sh2 r2 BAND2 r2_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr2_b3 r2 r2_k3 {4.664f*cap_scale} $ ring bank bit over 23.5
Nr2_s3 r2_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 20, at least one fin
Nr2_sh3 r2 BAND3 r2_k3 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one

Nr3_n r3 r2 VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20
Nr3_p r3 r2 vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Cr3 r3 VSS {1.214f*cap_scale} $ ring fixed capacitor over 23.5, less 2.02 fF of device load
Cr3_b0 r3 r3_k0 {0.583f*cap_scale} $ ring bank bit over 23.5
Nr3_s0 r3_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ ring switch over 20, at least one fin
Nr3_sh0 r3 BAND0 r3_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cr3_b1 r3 r3_k1 {1.166f*cap_scale} $ ring bank bit over 23.5
Nr3_s1 r3_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 $ ring switch over 20, at least one fin
Nr3_sh1 r3 BAND1 r3_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr3_b2 r3 r3_k2 {2.332f*cap_scale} $ ring bank bit over 23.5
Nr3_s2 r3_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 20, at least one fin
Nr3_sh2 r3 BAND2 r3_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr3_b3 r3 r3_k3 {4.664f*cap_scale} $ ring bank bit over 23.5
Nr3_s3 r3_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 20, at least one fin
Nr3_sh3 r3 BAND3 r3_k3 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one

Nr4_n r4 r3 VSS VSS nmos_lvt l=40n nfin=24 $ ring NMOS over 20
Nr4_p r4 r3 vrep vrep pmos_lvt l=40n nfin=40 $ ring PMOS over 20, bulk on its source rail
Cr4 r4 VSS {1.214f*cap_scale} $ ring fixed capacitor over 23.5, less 2.02 fF of device load
Cr4_b0 r4 r4_k0 {0.583f*cap_scale} $ ring bank bit over 23.5
Nr4_s0 r4_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 $ ring switch over 20, at least one fin
Nr4_sh0 r4 BAND0 r4_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cr4_b1 r4 r4_k1 {1.166f*cap_scale} $ ring bank bit over 23.5
Nr4_s1 r4_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 $ ring switch over 20, at least one fin
Nr4_sh1 r4 BAND1 r4_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr4_b2 r4 r4_k2 {2.332f*cap_scale} $ ring bank bit over 23.5
Nr4_s2 r4_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 20, at least one fin
Nr4_sh2 r4 BAND2 r4_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cr4_b3 r4 r4_k3 {4.664f*cap_scale} $ ring bank bit over 23.5
Nr4_s3 r4_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 20, at least one fin
Nr4_sh3 r4 BAND3 r4_k3 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one

* dummy gate load on r4
Nr5_n r5 r4 VSS VSS nmos_lvt l=40n nfin=24 $ same gate as a replica stage
Nr5_p r5 r4 vrep vrep pmos_lvt l=40n nfin=40 $ same gate as a replica stage

* latch clock replica stages
* ls, lr and ld copy the ring stage at 1/5 of its fins and 1/5.875 of its capacitors, four times the
* pulse replica, so that the SKEW units on lr stay well above the wire load of their switch nodes.
* ld is a twin of lr that carries the complement of the SKEW code, so the charge that the two
* draw from VTOP each cycle does not follow the code. Without it a SKEW step moved the ring's
* frequency by a third of its own step in time. Their band bits carry the pulse replicas' ties, and
* the same 0.09 fF comes off their fixed part.
Nls_n ls ref_b VSS VSS nmos_lvt l=40n nfin=96 $ ring NMOS over 5, shapes the edge into lr
Nls_p ls ref_b vclk vclk pmos_lvt l=40n nfin=160 $ ring PMOS over 5, bulk on its source rail
Cls ls VSS {5.126f*cap_scale} $ ring fixed capacitor over 5.875, less 7.81 fF of device load
Cls_b0 ls ls_k0 {2.332f*cap_scale} $ ring bank bit over 5.875
Nls_s0 ls_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 5, at least one fin
Nls_sh0 ls BAND0 ls_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cls_b1 ls ls_k1 {4.664f*cap_scale} $ ring bank bit over 5.875
Nls_s1 ls_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 5, at least one fin
Nls_sh1 ls BAND1 ls_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cls_b2 ls ls_k2 {9.328f*cap_scale} $ ring bank bit over 5.875
Nls_s2 ls_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=13 $ ring switch over 5, at least one fin
Nls_sh2 ls BAND2 ls_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cls_b3 ls ls_k3 {18.66f*cap_scale} $ ring bank bit over 5.875
Nls_s3 ls_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=26 $ ring switch over 5, at least one fin
Nls_sh3 ls BAND3 ls_k3 VDD pmos_lvt l=20n nfin=1 $ four fins settled the plate sooner but moved the LCLK-to-pulse interval by under 0.1 ps

Nlr_n lr ls VSS VSS nmos_lvt l=40n nfin=96 $ ring NMOS over 5
Nlr_p lr ls vclk vclk pmos_lvt l=40n nfin=160 $ ring PMOS over 5, bulk on its source rail
Clr lr VSS {5.126f*cap_scale} $ ring fixed capacitor over 5.875, less 7.81 fF of device load
Clr_b0 lr lr_k0 {2.332f*cap_scale} $ ring bank bit over 5.875
Nlr_s0 lr_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 5, at least one fin
Nlr_sh0 lr BAND0 lr_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Clr_b1 lr lr_k1 {4.664f*cap_scale} $ ring bank bit over 5.875
Nlr_s1 lr_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 5, at least one fin
Nlr_sh1 lr BAND1 lr_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Clr_b2 lr lr_k2 {9.328f*cap_scale} $ ring bank bit over 5.875
Nlr_s2 lr_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=13 $ ring switch over 5, at least one fin
Nlr_sh2 lr BAND2 lr_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Clr_b3 lr lr_k3 {18.66f*cap_scale} $ ring bank bit over 5.875
Nlr_s3 lr_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=26 $ ring switch over 5, at least one fin
Nlr_sh3 lr BAND3 lr_k3 VDD pmos_lvt l=20n nfin=1 $ four fins settled the plate sooner but moved the LCLK-to-pulse interval by under 0.1 ps

Nld_n ld ls VSS VSS nmos_lvt l=40n nfin=96 $ ring NMOS over 5, charge twin of lr
Nld_p ld ls vclk vclk pmos_lvt l=40n nfin=160 $ ring PMOS over 5, bulk on its source rail
Cld ld VSS {5.126f*cap_scale} $ ring fixed capacitor over 5.875, less 7.81 fF of device load
Cld_b0 ld ld_k0 {2.332f*cap_scale} $ ring bank bit over 5.875
Nld_s0 ld_k0 BAND0 VSS VSS nmos_lvt l=20n nfin=3 $ ring switch over 5, at least one fin
Nld_sh0 ld BAND0 ld_k0 VDD pmos_lvt l=20n nfin=1 $ open plate kept at its node, so the open unit holds no charge
Cld_b1 ld ld_k1 {4.664f*cap_scale} $ ring bank bit over 5.875
Nld_s1 ld_k1 BAND1 VSS VSS nmos_lvt l=20n nfin=6 $ ring switch over 5, at least one fin
Nld_sh1 ld BAND1 ld_k1 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cld_b2 ld ld_k2 {9.328f*cap_scale} $ ring bank bit over 5.875
Nld_s2 ld_k2 BAND2 VSS VSS nmos_lvt l=20n nfin=13 $ ring switch over 5, at least one fin
Nld_sh2 ld BAND2 ld_k2 VDD pmos_lvt l=20n nfin=1 $ the ring's one fin per 13.7 fF rounds up to one
Cld_b3 ld ld_k3 {18.66f*cap_scale} $ ring bank bit over 5.875
Nld_s3 ld_k3 BAND3 VSS VSS nmos_lvt l=20n nfin=26 $ ring switch over 5, at least one fin
Nld_sh3 ld BAND3 ld_k3 VDD pmos_lvt l=20n nfin=1 $ four fins settled the plate sooner but moved the LCLK-to-pulse interval by under 0.1 ps

* SKEW bank on lr
* A set bit adds its capacitor to lr and delays LCLK. Every unit is sized for its step as
* switched, including the 0.15 fF wire and the drain of its off switch in series with it, so the
* capacitors are not exactly binary. Switches scale with their capacitor above bit 1.
Csk0 lr sk0 {0.439f*cap_scale} $ LSB, about 0.31 fF of switched load
Nsk0 sk0 SKEW0 VSS VSS nmos_lvt l=20n nfin=1 $ smallest switch
Csk1 lr sk1 {0.765f*cap_scale} $ 2 LSB as switched
Nsk1 sk1 SKEW1 VSS VSS nmos_lvt l=20n nfin=1 $ smallest switch
Csk2 lr sk2 {1.408f*cap_scale} $ 4 LSB as switched
Nsk2 sk2 SKEW2 VSS VSS nmos_lvt l=20n nfin=3 $ time constant near 2 ps, in scale with its capacitor
Csk3 lr sk3 {2.706f*cap_scale} $ 8 LSB as switched
Nsk3 sk3 SKEW3 VSS VSS nmos_lvt l=20n nfin=6 $ time constant near 2 ps, in scale with its capacitor
Csk4 lr sk4 {5.263f*cap_scale} $ 16 LSB as switched
Nsk4 sk4 SKEW4 VSS VSS nmos_lvt l=20n nfin=12 $ time constant near 2 ps, in scale with its capacitor
Csk5 lr sk5 {10.4f*cap_scale} $ 32 LSB as switched
Nsk5 sk5 SKEW5 VSS VSS nmos_lvt l=20n nfin=24 $ time constant near 2 ps, in scale with its capacitor
Csk6 lr sk6 {20.67f*cap_scale} $ 64 LSB as switched
Nsk6 sk6 SKEW6 VSS VSS nmos_lvt l=20n nfin=48 $ time constant near 2 ps, in scale with its capacitor
Csk7 lr sk7 {41.21f*cap_scale} $ 128 LSB as switched
Nsk7 sk7 SKEW7 VSS VSS nmos_lvt l=20n nfin=96 $ time constant near 2 ps, in scale with its capacitor

* complement bank on ld
* Same units and switches as the bank on lr, switched by the inverted SKEW bits.
Cskd0 ld skd0 {0.439f*cap_scale} $ same as Csk0
Nskd0 skd0 skewb0 VSS VSS nmos_lvt l=20n nfin=1 $ same as Nsk0
Cskd1 ld skd1 {0.765f*cap_scale} $ same as Csk1
Nskd1 skd1 skewb1 VSS VSS nmos_lvt l=20n nfin=1 $ same as Nsk1
Cskd2 ld skd2 {1.408f*cap_scale} $ same as Csk2
Nskd2 skd2 skewb2 VSS VSS nmos_lvt l=20n nfin=3 $ same as Nsk2
Cskd3 ld skd3 {2.706f*cap_scale} $ same as Csk3
Nskd3 skd3 skewb3 VSS VSS nmos_lvt l=20n nfin=6 $ same as Nsk3
Cskd4 ld skd4 {5.263f*cap_scale} $ same as Csk4
Nskd4 skd4 skewb4 VSS VSS nmos_lvt l=20n nfin=12 $ same as Nsk4
Cskd5 ld skd5 {10.4f*cap_scale} $ same as Csk5
Nskd5 skd5 skewb5 VSS VSS nmos_lvt l=20n nfin=24 $ same as Nsk5
Cskd6 ld skd6 {20.67f*cap_scale} $ same as Csk6
Nskd6 skd6 skewb6 VSS VSS nmos_lvt l=20n nfin=48 $ same as Nsk6
Cskd7 ld skd7 {41.21f*cap_scale} $ same as Csk7
Nskd7 skd7 skewb7 VSS VSS nmos_lvt l=20n nfin=96 $ same as Nsk7

* SKEW inverters for the complement bank
Nskn0 skewb0 SKEW0 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp0 skewb0 SKEW0 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn1 skewb1 SKEW1 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp1 skewb1 SKEW1 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn2 skewb2 SKEW2 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp2 skewb2 SKEW2 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn3 skewb3 SKEW3 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp3 skewb3 SKEW3 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn4 skewb4 SKEW4 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp4 skewb4 SKEW4 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn5 skewb5 SKEW5 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp5 skewb5 SKEW5 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn6 skewb6 SKEW6 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp6 skewb6 SKEW6 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size
Nskn7 skewb7 SKEW7 VSS VSS nmos_lvt l=20n nfin=2 $ static control, kit size
Nskp7 skewb7 SKEW7 VDD VDD pmos_lvt l=20n nfin=2 $ static control, kit size

* restore copy on ld
* A gate-only dummy with its terminals on one rail leaves the operating point singular at
* ff_cold, so the copy is a whole inverter with its own output net.
Nqd_n lkd ld VSS VSS nmos_slvt l=20n nfin=6 $ same gate as Nql_n
Nqd_p lkd ld VDD VDD pmos_rvt l=20n nfin=2 $ same gate as Nql_p

* fixed lead
Clead lr VSS {15f*cap_scale} $ fixed part of the latch clock delay, about 45 codes, centres the nominal nulls of N = 14 to 18 in the bank

* restore to VDD
* A strong slvt NMOS against a weak rvt PMOS puts the threshold near VTOP/2 for a rising replica
* edge, and the PMOS is off with its gate at VTOP. For a falling edge the PMOS is lvt and wider,
* since it then makes the edge that counts.
Nql_n lk0 lr VSS VSS nmos_slvt l=20n nfin=6 $ threshold near VTOP/2
Nql_p lk0 lr VDD VDD pmos_rvt l=20n nfin=2 $ weak, off at VTOP
Nq1_n s1 r3 VSS VSS nmos_slvt l=20n nfin=6 $ threshold near VTOP/2
Nq1_p s1 r3 VDD VDD pmos_lvt l=20n nfin=8 $ fast rise of s1, so the pulse still starts early at ss_hot
Nq2_n s2 r4 VSS VSS nmos_slvt l=20n nfin=6 $ threshold near VTOP/2
Nq2_p s2 r4 VDD VDD pmos_rvt l=20n nfin=2 $ weak, off at VTOP

* latch clock
Nlk_n LCLK lk0 VSS VSS nmos_lvt l=20n nfin=6 $ latch clock gates and wire, about 2 fF
Nlk_p LCLK lk0 VDD VDD pmos_lvt l=20n nfin=9 $ latch clock gates and wire, about 2 fF

* pulse start, gated by INJ_EN
* Start and end travel as single edges and meet only in the output gates, so a pulse of one td
* survives at the fastest band. INJ_EN may change anywhere in the low half of CLK_REF, because s1
* is low there and b is high in the high half, so no partial pulse can form.
Na_n1 a s1 a_m VSS nmos_lvt l=20n nfin=36 $ stack of two, fanout 4
Na_n2 a_m INJ_EN VSS VSS nmos_lvt l=20n nfin=36 $ stack of two, fanout 4
Na_p1 a s1 VDD VDD pmos_lvt l=20n nfin=16 $ restores a after the pulse
Na_p2 a INJ_EN VDD VDD pmos_lvt l=20n nfin=16 $ holds a high while disabled
Nab_n ab a VSS VSS nmos_lvt l=20n nfin=16 $ fanout 4 into the INJ_N gate
Nab_p ab a VDD VDD pmos_lvt l=20n nfin=24 $ fanout 4 into the INJ_N gate

* pulse end
Nb_n b s2 VSS VSS nmos_lvt l=20n nfin=24 $ fanout 5
Nb_p b s2 VDD VDD pmos_lvt l=20n nfin=36 $ fanout 5
Nbb_n bb b VSS VSS nmos_lvt l=20n nfin=16 $ fanout 4 into the INJ_N gate
Nbb_p bb b VDD VDD pmos_lvt l=20n nfin=24 $ fanout 4 into the INJ_N gate

* INJ_P, high while a is low and b is still low
Np_na INJ_P a VSS VSS nmos_lvt l=20n nfin=48 $ ends the pulse when disabled mid-pulse
Np_nb INJ_P b VSS VSS nmos_lvt l=20n nfin=48 $ pulse end, a single device for a fast fall
Np_pa INJ_P_m a VDD VDD pmos_lvt l=20n nfin=192 $ stack of two into the forcing NMOS gates, sized for a full pulse at ss_hot
Np_pb INJ_P b INJ_P_m VDD pmos_lvt l=20n nfin=192 $ stack of two into the forcing NMOS gates, sized for a full pulse at ss_hot

* INJ_N, low while ab and bb are high
* It follows INJ_P by one inverter, so P1 is released a few ps after P3 and P2.
Nn_pa INJ_N ab VDD VDD pmos_lvt l=20n nfin=64 $ restores the forcing PMOS gate
Nn_pb INJ_N bb VDD VDD pmos_lvt l=20n nfin=64 $ release, a single device for a fast rise
Nn_na INJ_N ab INJ_N_m VSS nmos_lvt l=20n nfin=96 $ stack of two into the forcing PMOS gate
Nn_nb INJ_N_m bb VSS VSS nmos_lvt l=20n nfin=96 $ stack of two into the forcing PMOS gate

* wire loads
Cw_ref_n ref_n VSS {0.15f*cap_scale*wire_scale}
Cw_ref_b ref_b VSS {0.15f*cap_scale*wire_scale}
Cw_vrep vrep VSS {0.15f*cap_scale*wire_scale}
Cw_vclk vclk VSS {0.15f*cap_scale*wire_scale}
Cw_fg fg VSS {0.15f*cap_scale*wire_scale}
Cw_rp rp VSS {0.15f*cap_scale*wire_scale}
Cw_r0 r0 VSS {0.15f*cap_scale*wire_scale}
Cw_r1 r1 VSS {0.15f*cap_scale*wire_scale}
Cw_r2 r2 VSS {0.15f*cap_scale*wire_scale}
Cw_r3 r3 VSS {0.15f*cap_scale*wire_scale}
Cw_r4 r4 VSS {0.15f*cap_scale*wire_scale}
Cw_r5 r5 VSS {0.15f*cap_scale*wire_scale}
Cw_ls ls VSS {0.15f*cap_scale*wire_scale}
Cw_lr lr VSS {0.15f*cap_scale*wire_scale}
Cw_rp_k0 rp_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_rp_k1 rp_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_rp_k2 rp_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_rp_k3 rp_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_r0_k0 r0_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_r0_k1 r0_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_r0_k2 r0_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_r0_k3 r0_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_r1_k0 r1_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_r1_k1 r1_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_r1_k2 r1_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_r1_k3 r1_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_r2_k0 r2_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_r2_k1 r2_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_r2_k2 r2_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_r2_k3 r2_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_r3_k0 r3_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_r3_k1 r3_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_r3_k2 r3_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_r3_k3 r3_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_r4_k0 r4_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_r4_k1 r4_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_r4_k2 r4_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_r4_k3 r4_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_ls_k0 ls_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_ls_k1 ls_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_ls_k2 ls_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_ls_k3 ls_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_lr_k0 lr_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_lr_k1 lr_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_lr_k2 lr_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_lr_k3 lr_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_sk0 sk0 VSS {0.15f*cap_scale*wire_scale}
Cw_sk1 sk1 VSS {0.15f*cap_scale*wire_scale}
Cw_sk2 sk2 VSS {0.15f*cap_scale*wire_scale}
Cw_sk3 sk3 VSS {0.15f*cap_scale*wire_scale}
Cw_sk4 sk4 VSS {0.15f*cap_scale*wire_scale}
Cw_sk5 sk5 VSS {0.15f*cap_scale*wire_scale}
Cw_sk6 sk6 VSS {0.15f*cap_scale*wire_scale}
Cw_sk7 sk7 VSS {0.15f*cap_scale*wire_scale}
Cw_lk0 lk0 VSS {0.15f*cap_scale*wire_scale}
Cw_s1 s1 VSS {0.15f*cap_scale*wire_scale}
Cw_s2 s2 VSS {0.15f*cap_scale*wire_scale}
Cw_a a VSS {0.15f*cap_scale*wire_scale}
Cw_a_m a_m VSS {0.15f*cap_scale*wire_scale}
Cw_ab ab VSS {0.15f*cap_scale*wire_scale}
Cw_b b VSS {0.15f*cap_scale*wire_scale}
Cw_bb bb VSS {0.15f*cap_scale*wire_scale}
Cw_INJ_P_m INJ_P_m VSS {0.15f*cap_scale*wire_scale}
Cw_INJ_N_m INJ_N_m VSS {0.15f*cap_scale*wire_scale}
Cw_ld ld VSS {0.15f*cap_scale*wire_scale}
Cw_lkd lkd VSS {0.15f*cap_scale*wire_scale}
Cw_ld_k0 ld_k0 VSS {0.15f*cap_scale*wire_scale}
Cw_ld_k1 ld_k1 VSS {0.15f*cap_scale*wire_scale}
Cw_ld_k2 ld_k2 VSS {0.15f*cap_scale*wire_scale}
Cw_ld_k3 ld_k3 VSS {0.15f*cap_scale*wire_scale}
Cw_skd0 skd0 VSS {0.15f*cap_scale*wire_scale}
Cw_skd1 skd1 VSS {0.15f*cap_scale*wire_scale}
Cw_skd2 skd2 VSS {0.15f*cap_scale*wire_scale}
Cw_skd3 skd3 VSS {0.15f*cap_scale*wire_scale}
Cw_skd4 skd4 VSS {0.15f*cap_scale*wire_scale}
Cw_skd5 skd5 VSS {0.15f*cap_scale*wire_scale}
Cw_skd6 skd6 VSS {0.15f*cap_scale*wire_scale}
Cw_skd7 skd7 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb0 skewb0 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb1 skewb1 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb2 skewb2 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb3 skewb3 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb4 skewb4 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb5 skewb5 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb6 skewb6 VSS {0.15f*cap_scale*wire_scale}
Cw_skewb7 skewb7 VSS {0.15f*cap_scale*wire_scale}
.ends msc_pulsegen
