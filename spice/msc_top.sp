* managed-sampling-clock top level
.subckt msc_top REF_IN CLK_REF LCLK CLK_ADC CLK_DIV EARLY LATE BAND0 BAND1 BAND2 BAND3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 OS0 OS1 OS2 OS3 OS4 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 SKEW6 SKEW7
+ INJ_EN CP_EN EN RST VDD VSS

* reference path
xrefbuf REF_IN CLK_REF VDD VSS msc_refbuf
xpulsegen CLK_REF INJ_EN VTOP BAND0 BAND1 BAND2 BAND3 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 SKEW6 SKEW7
+ INJ_P INJ_N LCLK VDD VSS msc_pulsegen
xinject INJ_P INJ_N P1 P2 P3 VTOP VDD VSS msc_inject

* oscillator and its supply
xring VTOP VBP BAND0 BAND1 BAND2 BAND3 P1 P2 P3 VDD VSS msc_ring
xfdac D0 D1 D2 D3 D4 D5 D6 D7 D8 VBP VTOP VDD VSS msc_fdac
xchargepump EARLY LATE CP_EN VBN VBP VMID VTOP VDD VSS msc_chargepump
xbias EN VBP VBN VMID VDD VSS msc_bias

* detector, P2 against P1
* The rise of P2 crosses the fall of P1 one and a half stage delays before the pulse starts, which
* leaves the latch time to regenerate. P2 above P1 at the sampling instant means an early ring.
xlatch LCLK P2 P1 OS0 OS1 OS2 OS3 OS4 EARLY LATE VDD VSS msc_latch

* outputs
xoutbuf P3 P1 VTOP CLK_ADC TAP VDD VSS msc_outbuf
xtspc TAP RST CLK_DIV VDD VSS msc_tspc

* wire loads
Cw_clk_ref CLK_REF VSS {0.15f*cap_scale*wire_scale}
Cw_lclk LCLK VSS {0.15f*cap_scale*wire_scale}
Cw_inj_p INJ_P VSS {0.15f*cap_scale*wire_scale}
Cw_inj_n INJ_N VSS {0.15f*cap_scale*wire_scale}
Cw_p1 P1 VSS {0.15f*cap_scale*wire_scale}
Cw_p2 P2 VSS {0.15f*cap_scale*wire_scale}
Cw_p3 P3 VSS {0.15f*cap_scale*wire_scale}
Cw_vtop VTOP VSS {0.15f*cap_scale*wire_scale}
Cw_vbp VBP VSS {0.15f*cap_scale*wire_scale}
Cw_vbn VBN VSS {0.15f*cap_scale*wire_scale}
Cw_vmid VMID VSS {0.15f*cap_scale*wire_scale}
Cw_early EARLY VSS {0.15f*cap_scale*wire_scale}
Cw_late LATE VSS {0.15f*cap_scale*wire_scale}
Cw_tap TAP VSS {0.15f*cap_scale*wire_scale}
Cw_clk_div CLK_DIV VSS {0.15f*cap_scale*wire_scale}
.ends msc_top
