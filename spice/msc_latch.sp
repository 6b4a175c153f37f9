* msc_latch: PMOS-input strong-arm detector with 5-bit offset trim and SR hold
.subckt msc_latch LCLK INP INM OS0 OS1 OS2 OS3 OS4 EARLY LATE VDD VSS

* clock inversion
* The tails get their own clock line, whose low level is vbias rather than VSS, so they
* act as current sources while LCLK is high.
Nckp clkb LCLK VDD VDD pmos_lvt l=20n nfin=4 $ four reset gates
Nckn clkb LCLK VSS VSS nmos_lvt l=20n nfin=4 $ four reset gates
Ncktp clkt LCLK VDD VDD pmos_lvt l=20n nfin=4 $ turns both tails off within the low half
Ncktn clkt LCLK vbias VSS nmos_slvt l=20n nfin=8 $ pulls the tail gates to vbias with 0.4 V of drive

* tail bias, about 10 uA
Nbias vbias vbias VDD VDD pmos_lvt l=20n nfin=2 $ mirror reference, 1:8 to the main tail
Rbias vbias VSS {30k*res_scale}
Cdbias vbias VDD {50f*cap_scale}

* kickback neutralization
* clkb moves against the tail and the integration nodes at both clock edges, so these caps
* return the charge that the pair's gate-drain and gate-source caps take from the ring.
Cnp clkb INP {0.25f*cap_scale}
Cnm clkb INM {0.25f*cap_scale}

* strong-arm core
Ntail tail clkt VDD VDD pmos_lvt l=20n nfin=16 $ current source, so the pair's gm does not follow the input level
Ninp xp INP tail VDD pmos_slvt l=20n nfin=8 $ sets the trim unit, ring load about 0.7 fF with the neutralization
Ninm xm INM tail VDD pmos_slvt l=20n nfin=8 $ mirror of Ninp
Nlatp outp outm xp VDD pmos_lvt l=20n nfin=4 $ regeneration, 8 fins regenerated no faster
Nlatm outm outp xm VDD pmos_lvt l=20n nfin=4 $ mirror of Nlatp
Nlatnp outp outm VSS VSS nmos_lvt l=20n nfin=4 $ regeneration, as Nlatp
Nlatnm outm outp VSS VSS nmos_lvt l=20n nfin=4 $ mirror of Nlatnp
Nrstop outp clkb VSS VSS nmos_lvt l=20n nfin=2 $ reset within the low half of LCLK
Nrstom outm clkb VSS VSS nmos_lvt l=20n nfin=2 $ reset within the low half of LCLK
Nrstxp xp clkb VSS VSS nmos_lvt l=20n nfin=2 $ clears the integration nodes
Nrstxm xm clkb VSS VSS nmos_lvt l=20n nfin=2 $ clears the integration nodes

* trim pairs
Ntailt tailt clkt VDD VDD pmos_lvt l=20n nfin=12 $ keeps the trim gm off the input level too
* Each bit steers a small pair on a tail of its own. A set bit puts the lower ladder level on the
* minus side, which adds to INP. Unit weight 2^k comes from tap spacing times fin count.
Ntrp0 xp trimp0 tailt VDD pmos_slvt l=20n nfin=1 $ unit weight, tap spacing 1
Ntrm0 xm trimm0 tailt VDD pmos_slvt l=20n nfin=1 $ unit weight, tap spacing 1
Ntrp1 xp trimp1 tailt VDD pmos_slvt l=20n nfin=1 $ weight 2, tap spacing 2
Ntrm1 xm trimm1 tailt VDD pmos_slvt l=20n nfin=1 $ weight 2, tap spacing 2
Ntrp2 xp trimp2 tailt VDD pmos_slvt l=20n nfin=1 $ weight 4, tap spacing 4
Ntrm2 xm trimm2 tailt VDD pmos_slvt l=20n nfin=1 $ weight 4, tap spacing 4
Ntrp3 xp trimp3 tailt VDD pmos_slvt l=20n nfin=1 $ weight 8, tap spacing 8
Ntrm3 xm trimm3 tailt VDD pmos_slvt l=20n nfin=1 $ weight 8, tap spacing 8
Ntrp4 xp trimp4 tailt VDD pmos_slvt l=20n nfin=2 $ weight 16, two fins on its own taps
Ntrm4 xm trimm4 tailt VDD pmos_slvt l=20n nfin=2 $ weight 16, two fins on its own taps

* trim bit inverters
Nosp0 osb0 OS0 VDD VDD pmos_lvt l=20n nfin=1 $ static control
Nosn0 osb0 OS0 VSS VSS nmos_lvt l=20n nfin=1 $ static control
Nosp1 osb1 OS1 VDD VDD pmos_lvt l=20n nfin=1 $ static control
Nosn1 osb1 OS1 VSS VSS nmos_lvt l=20n nfin=1 $ static control
Nosp2 osb2 OS2 VDD VDD pmos_lvt l=20n nfin=1 $ static control
Nosn2 osb2 OS2 VSS VSS nmos_lvt l=20n nfin=1 $ static control
Nosp3 osb3 OS3 VDD VDD pmos_lvt l=20n nfin=1 $ static control
Nosn3 osb3 OS3 VSS VSS nmos_lvt l=20n nfin=1 $ static control
Nosp4 osb4 OS4 VDD VDD pmos_lvt l=20n nfin=1 $ static control
Nosn4 osb4 OS4 VSS VSS nmos_lvt l=20n nfin=1 $ static control

* trim level selection
Nsphi0 trimp0 OS0 hi1 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsplo0 trimp0 osb0 lo1 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmhi0 trimm0 osb0 hi1 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmlo0 trimm0 OS0 lo1 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsphi1 trimp1 OS1 hi2 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsplo1 trimp1 osb1 lo2 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmhi1 trimm1 osb1 hi2 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmlo1 trimm1 OS1 lo2 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsphi2 trimp2 OS2 hi3 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsplo2 trimp2 osb2 lo3 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmhi2 trimm2 osb2 hi3 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmlo2 trimm2 OS2 lo3 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsphi3 trimp3 OS3 hi4 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsplo3 trimp3 osb3 lo4 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmhi3 trimm3 osb3 hi4 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmlo3 trimm3 OS3 lo4 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsphi4 trimp4 OS4 hi5 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsplo4 trimp4 osb4 lo5 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmhi4 trimm4 osb4 hi5 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only
Nsmlo4 trimm4 OS4 lo5 VSS nmos_lvt l=20n nfin=1 $ static level, leakage only

* trim gate decoupling
* The trim gates sit behind off-state-limited switches, so a local cap keeps the evaluation
* kick from moving them.
Cdtp0 trimp0 VSS {1f*cap_scale}
Cdtm0 trimm0 VSS {1f*cap_scale}
Cdtp1 trimp1 VSS {1f*cap_scale}
Cdtm1 trimm1 VSS {1f*cap_scale}
Cdtp2 trimp2 VSS {1f*cap_scale}
Cdtm2 trimm2 VSS {1f*cap_scale}
Cdtp3 trimp3 VSS {1f*cap_scale}
Cdtm3 trimm3 VSS {1f*cap_scale}
Cdtp4 trimp4 VSS {1f*cap_scale}
Cdtm4 trimm4 VSS {1f*cap_scale}

* reference ladder, about 10 uA
* The taps are spaced slightly wider than binary at the upper bits, which makes up for the
* compression of the large trim currents.
Rtop VDD hi5 {39.75k*res_scale}
R54 hi5 hi4 {0.221k*res_scale}
R43 hi4 hi3 {2.514k*res_scale}
R32 hi3 hi2 {1.266k*res_scale}
R21 hi2 hi1 {0.636k*res_scale}
R1m hi1 mid {0.613k*res_scale}
Rm1 mid lo1 {0.613k*res_scale}
R12 lo1 lo2 {0.636k*res_scale}
R23 lo2 lo3 {1.266k*res_scale}
R34 lo3 lo4 {2.514k*res_scale}
R45 lo4 lo5 {0.221k*res_scale}
Rbot lo5 VSS {19.75k*res_scale}

* SR hold, NOR pair
Nsrp1 srp1 outp VDD VDD pmos_lvt l=20n nfin=4 $ series stack, sized for the q rise
Nsrp2 q qb srp1 VDD pmos_lvt l=20n nfin=4 $ series stack, sized for the q rise
Nsrn1 q outp VSS VSS nmos_lvt l=20n nfin=2 $ pull-down
Nsrn2 q qb VSS VSS nmos_lvt l=20n nfin=2 $ pull-down
Nsrp3 srp2 outm VDD VDD pmos_lvt l=20n nfin=4 $ mirror of Nsrp1
Nsrp4 qb q srp2 VDD pmos_lvt l=20n nfin=4 $ mirror of Nsrp2
Nsrn3 qb outm VSS VSS nmos_lvt l=20n nfin=2 $ mirror of Nsrn1
Nsrn4 qb q VSS VSS nmos_lvt l=20n nfin=2 $ mirror of Nsrn2

* output drivers
Nearlyp EARLY qb VDD VDD pmos_lvt l=20n nfin=3 $ one charge-pump input and wire
Nearlyn EARLY qb VSS VSS nmos_lvt l=20n nfin=2 $ one charge-pump input and wire
Nlatep LATE q VDD VDD pmos_lvt l=20n nfin=3 $ one charge-pump input and wire
Nlaten LATE q VSS VSS nmos_lvt l=20n nfin=2 $ one charge-pump input and wire

* wire loads
Cw_clkb clkb VSS {0.15f*cap_scale*wire_scale}
Cw_tail tail VSS {0.15f*cap_scale*wire_scale}
Cw_tailt tailt VSS {0.15f*cap_scale*wire_scale}
Cw_clkt clkt VSS {0.15f*cap_scale*wire_scale}
Cw_vbias vbias VSS {0.15f*cap_scale*wire_scale}
Cw_xp xp VSS {0.15f*cap_scale*wire_scale}
Cw_xm xm VSS {0.15f*cap_scale*wire_scale}
Cw_outp outp VSS {0.15f*cap_scale*wire_scale}
Cw_outm outm VSS {0.15f*cap_scale*wire_scale}
Cw_srp1 srp1 VSS {0.15f*cap_scale*wire_scale}
Cw_srp2 srp2 VSS {0.15f*cap_scale*wire_scale}
Cw_q q VSS {0.15f*cap_scale*wire_scale}
Cw_qb qb VSS {0.15f*cap_scale*wire_scale}
Cw_mid mid VSS {0.15f*cap_scale*wire_scale}
Cw_hi1 hi1 VSS {0.15f*cap_scale*wire_scale}
Cw_hi2 hi2 VSS {0.15f*cap_scale*wire_scale}
Cw_hi3 hi3 VSS {0.15f*cap_scale*wire_scale}
Cw_hi4 hi4 VSS {0.15f*cap_scale*wire_scale}
Cw_hi5 hi5 VSS {0.15f*cap_scale*wire_scale}
Cw_lo1 lo1 VSS {0.15f*cap_scale*wire_scale}
Cw_lo2 lo2 VSS {0.15f*cap_scale*wire_scale}
Cw_lo3 lo3 VSS {0.15f*cap_scale*wire_scale}
Cw_lo4 lo4 VSS {0.15f*cap_scale*wire_scale}
Cw_lo5 lo5 VSS {0.15f*cap_scale*wire_scale}
Cw_osb0 osb0 VSS {0.15f*cap_scale*wire_scale}
Cw_osb1 osb1 VSS {0.15f*cap_scale*wire_scale}
Cw_osb2 osb2 VSS {0.15f*cap_scale*wire_scale}
Cw_osb3 osb3 VSS {0.15f*cap_scale*wire_scale}
Cw_osb4 osb4 VSS {0.15f*cap_scale*wire_scale}
Cw_trimp0 trimp0 VSS {0.15f*cap_scale*wire_scale}
Cw_trimm0 trimm0 VSS {0.15f*cap_scale*wire_scale}
Cw_trimp1 trimp1 VSS {0.15f*cap_scale*wire_scale}
Cw_trimm1 trimm1 VSS {0.15f*cap_scale*wire_scale}
Cw_trimp2 trimp2 VSS {0.15f*cap_scale*wire_scale}
Cw_trimm2 trimm2 VSS {0.15f*cap_scale*wire_scale}
Cw_trimp3 trimp3 VSS {0.15f*cap_scale*wire_scale}
Cw_trimm3 trimm3 VSS {0.15f*cap_scale*wire_scale}
Cw_trimp4 trimp4 VSS {0.15f*cap_scale*wire_scale}
Cw_trimm4 trimm4 VSS {0.15f*cap_scale*wire_scale}
.ends msc_latch
