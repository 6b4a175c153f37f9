* msc_inject: forces the ring into its state just before P3 rises
.subckt msc_inject INJ_P INJ_N P1 P2 P3 VTOP VDD VSS
Nf3 P3 INJ_P VSS VSS nmos_lvt l=20n nfin=320 $ holds P3 low against the fully on stage 3 PMOS (800 fins at 40n) for the whole pulse
Nf2 P2 INJ_P VSS VSS nmos_lvt l=20n nfin=240 $ only fights stage 2 until P1 is up
Nf1 P1 INJ_N VTOP VTOP pmos_lvt l=20n nfin=720 $ fights the stage 1 NMOS (480 fins) until P3 is down, bulk on VTOP as in the ring
* charge return
* The stage 3 PMOS conducts into Nf3 for the whole pulse and takes its charge from VTOP, whose dip
* then slowed the ring after each pulse. Ncomp puts about that charge back from VDD during the pulse.
Ncomp VTOP INJ_N VDD VDD pmos_lvt l=20n nfin=130 $ residual correction at zero drift within 2 ps at the three corners
.ends msc_inject
