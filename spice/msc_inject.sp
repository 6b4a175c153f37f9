* msc_inject: forces the ring into its state just before P3 rises
.subckt msc_inject INJ_P INJ_N P1 P2 P3 VTOP VDD VSS
Nf3 P3 INJ_P VSS VSS nmos_lvt l=20n nfin=320 $ holds P3 low against the fully on stage 3 PMOS (800 fins at 40n) for the whole pulse
Nf2 P2 INJ_P VSS VSS nmos_lvt l=20n nfin=240 $ only fights stage 2 until P1 is up
Nf1 P1 INJ_N VTOP VTOP pmos_lvt l=20n nfin=720 $ fights the stage 1 NMOS (480 fins) until P3 is down, bulk on VTOP as in the ring
* charge return
* The stage 3 PMOS conducts into Nf3 for the whole pulse and takes its charge from VTOP. The return
* puts about that charge back from VDD during the pulse, so that VTOP stands near its free level at
* the release and the ring's period after a pulse matches the one after a skipped edge. Much of it
* comes from Ccr, precharged to VDD between pulses and emptied into VTOP while INJ_N is low. The charge
* that the pulse needs back changes little over the corners. Ccr's share grows 1.23 times from ss_hot
* to ff_cold, where a PMOS alone returned 2.2 times as much.
Ncomp VTOP INJ_N VDD VDD pmos_lvt l=20n nfin=29 $ current part of the return, trims the skip residual near zero at tt
Ncr_pre cr INJ_P VDD VDD pmos_lvt l=20n nfin=8 $ recharges Ccr in well under a reference period, off while INJ_P is high
Ccr cr VSS {180f*cap_scale} $ 37 to 45 fC a pulse, near half of the return
Ncr_dump VTOP INJ_N cr VDD pmos_lvt l=20n nfin=90 $ takes Ccr 69 to 92% of the way down to VTOP before the release

Cw_cr cr VSS {0.15f*cap_scale*wire_scale}
.ends msc_inject
