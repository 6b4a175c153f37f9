* msc_chargepump: proportional path, pump into an RC at VMID, trim PMOS into VTOP
.subckt msc_chargepump EARLY LATE CP_EN VBN VBP VMID VTOP VDD VSS
* VBP is not used. The pump current is derived from VBN only, so that the up
* and down currents come from one reference and track each other.

* enable
Nenp cp_en_b CP_EN VDD VDD pmos_lvt l=20n nfin=1 $ logic inverter, drives two gates
Nenn cp_en_b CP_EN VSS VSS nmos_lvt l=20n nfin=1 $ logic inverter, drives two gates

* reference from VBN
* Every device carries its own 10 mV threshold offset whatever its size, and these
* mirrors run in weak inversion, so a single unit would move its current by about
* 30%. Each unit of the chain is therefore split into four separate instances.
* The enable switch sits at the top of the stack, so the stack nodes stay tied
* to VSS while CP_EN is low.
Nrefen pmirror CP_EN ref1 VSS nmos_lvt l=20n nfin=2 $ enable switch, wide so it drops a few mV
Nref1 ref1 VBN ref2 VSS nmos_lvt l=40n nfin=1 $ stack of four, about 0.4 uA at VBN 0.3 V
Nref2 ref2 VBN ref3 VSS nmos_lvt l=40n nfin=1 $ stack of four, about 0.4 uA at VBN 0.3 V
Nref3 ref3 VBN ref4 VSS nmos_lvt l=40n nfin=1 $ stack of four, about 0.4 uA at VBN 0.3 V
Nref4 ref4 VBN VSS VSS nmos_lvt l=40n nfin=1 $ stack of four, about 0.4 uA at VBN 0.3 V

* PMOS mirror, divides the reference by about 17
* The step per decision scales as 1/nfin of the Npdiode group of four instances, so rescale
* the step there. Up and down both follow it, so the pump stays balanced.
Npdiode pmirror pmirror VDD VDD pmos_lvt l=40n nfin=68 $ group of 4 instances of 17 fins, offset drawn with sigma/sqrt(4), sets the pump current, see above
Npoff pmirror CP_EN VDD VDD pmos_lvt l=20n nfin=1 $ pulls the mirror off while CP_EN is low
Nup up pmirror VDD VDD pmos_lvt l=40n nfin=4 $ group of 4 instances of 1 fin, offset drawn with sigma/sqrt(4), up source unit, same l as the diode
Ncopy nmirror pmirror VDD VDD pmos_lvt l=40n nfin=4 $ group of 4 instances of 1 fin, offset drawn with sigma/sqrt(4), copy unit, sets the down current

* NMOS mirror for the down current
Nndiode nmirror nmirror VSS VSS nmos_lvt l=40n nfin=4 $ group of 4 instances of 1 fin, offset drawn with sigma/sqrt(4), 1:1 with the down units
Nnoff nmirror cp_en_b VSS VSS nmos_lvt l=20n nfin=1 $ pulls the mirror off while CP_EN is low
Ndown down nmirror VSS VSS nmos_lvt l=40n nfin=4 $ group of 4 instances of 1 fin, offset drawn with sigma/sqrt(4), down sink unit

* current steering
* Both currents always run, into the RC node or into VMID. The net current into
* VMID is then zero in either state, so the source impedance of VMID does not
* change the step. Every node sees one EARLY and one LATE gate of equal size,
* so the gate charge of a decision change cancels.
Nupx up EARLY trim_gate VSS nmos_lvt l=20n nfin=1 $ smallest switch, nA current
Nupm up LATE VMID VSS nmos_lvt l=20n nfin=1 $ matches Nupx
Ndownx trim_gate LATE down VSS nmos_lvt l=20n nfin=1 $ matches Nupx
Ndownm VMID EARLY down VSS nmos_lvt l=20n nfin=1 $ matches Nupx

* RC, pole near 30 MHz
* C is placed across R, so the whole pump current returns to VMID through the
* pair and the pole does not depend on the VMID source impedance.
Rfilter trim_gate VMID {5k*res_scale}
Cfilter trim_gate VMID {1.06p*cap_scale}
* The switch gate charges on VMID cancel only to the skew between the EARLY and
* LATE edges, so VMID gets a small local decoupling cap.
Cvmid VMID VSS {50f*cap_scale}

* trim device
Ntrim VTOP trim_gate VDD VDD pmos_lvt l=40n nfin=2 $ fixed by the ring design

* wire loads
Cw_cp_en_b cp_en_b VSS {0.15f*cap_scale*wire_scale}
Cw_ref1 ref1 VSS {0.15f*cap_scale*wire_scale}
Cw_ref2 ref2 VSS {0.15f*cap_scale*wire_scale}
Cw_ref3 ref3 VSS {0.15f*cap_scale*wire_scale}
Cw_ref4 ref4 VSS {0.15f*cap_scale*wire_scale}
Cw_pmirror pmirror VSS {0.15f*cap_scale*wire_scale}
Cw_nmirror nmirror VSS {0.15f*cap_scale*wire_scale}
Cw_up up VSS {0.15f*cap_scale*wire_scale}
Cw_down down VSS {0.15f*cap_scale*wire_scale}
Cw_trim_gate trim_gate VSS {0.15f*cap_scale*wire_scale}
.ends msc_chargepump
