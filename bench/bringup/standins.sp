* behavioural stand-ins for bring-up of the closed loop, never signed off
* Each has the ports of the transistor block it stands for, so that blocks can be swapped one at a time.

.subckt msc_refbuf REF_IN CLK_REF VDD VSS
Bsquare SQUARE VSS V = {vdd}*0.5*(1+tanh(40*(V(REF_IN)-{vdd}/2)))
Rout SQUARE CLK_REF 1k
Cout CLK_REF VSS 10f
.ends msc_refbuf

.subckt msc_pulsegen CLK_REF INJ_EN VTOP BAND0 BAND1 BAND2 BAND3 SKEW0 SKEW1 SKEW2 SKEW3 SKEW4 SKEW5 SKEW6 SKEW7
+ INJ_P INJ_N LCLK VDD VSS
.param lead_ps=81 width_ps=26
abridge [CLK_REF INJ_EN] [clk_d en_d] bridge_in
abuffer clk_d lclk_d buffer_lclk
astart clk_d start_d buffer_start
astop clk_d stop_d buffer_stop
astopn stop_d stopn_d invert
apulse [start_d stopn_d en_d] pulse_d and3
apulsen pulse_d pulsen_d invert
aout [lclk_d pulse_d pulsen_d] [LCLK INJ_P INJ_N] bridge_out
.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model buffer_lclk d_buffer(rise_delay=20p fall_delay=20p)
.model buffer_start d_buffer(rise_delay={(20+lead_ps-width_ps)*1p} fall_delay={(20+lead_ps-width_ps)*1p})
.model buffer_stop d_buffer(rise_delay={(20+lead_ps)*1p} fall_delay={(20+lead_ps)*1p})
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
.ends msc_pulsegen

.subckt msc_inject INJ_P INJ_N P1 P2 P3 VTOP VDD VSS
Bforce3 P3 VSS I = V(P3)*10m*V(INJ_P)/{vdd}
Bforce2 P2 VSS I = V(P2)*10m*V(INJ_P)/{vdd}
Bforce1 VTOP P1 I = (V(VTOP)-V(P1))*10m*(1-V(INJ_N)/{vdd})
.ends msc_inject

.subckt msc_ring VTOP VBP BAND0 BAND1 BAND2 BAND3 P1 P2 P3 VDD VSS
.param gstage=0.45m cnode=10f
Bmain VDD VTOP I = 0.9m
Bload VTOP VSS I = V(VTOP)/500
Ctop VTOP VSS 50f
Bstage2 VSS P2 I = {gstage}*V(VTOP)/(1+0.0755*V(BANDS))*(V(VTOP)*0.5*(1-tanh(6*(2*V(P1)/V(VTOP)-1)))-V(P2))
Bstage3 VSS P3 I = {gstage}*V(VTOP)/(1+0.0755*V(BANDS))*(V(VTOP)*0.5*(1-tanh(6*(2*V(P2)/V(VTOP)-1)))-V(P3))
Bstage1 VSS P1 I = {gstage}*V(VTOP)/(1+0.0755*V(BANDS))*(V(VTOP)*0.5*(1-tanh(6*(2*V(P3)/V(VTOP)-1)))-V(P1))
Bbands BANDS VSS V = (V(BAND0)+2*V(BAND1)+4*V(BAND2)+8*V(BAND3))/{vdd}
C1 P1 VSS {cnode}
C2 P2 VSS {cnode}
C3 P3 VSS {cnode}
.ends msc_ring

.subckt msc_fdac D0 D1 D2 D3 D4 D5 D6 D7 D8 VBP VTOP VDD VSS
Bdac VDD VTOP I = 0.234u*(u(V(D0)-{vdd}/2)+2*u(V(D1)-{vdd}/2)+4*u(V(D2)-{vdd}/2)+8*u(V(D3)-{vdd}/2)+16*u(V(D4)-{vdd}/2)
+ +32*u(V(D5)-{vdd}/2)+64*u(V(D6)-{vdd}/2)+128*u(V(D7)-{vdd}/2)+256*u(V(D8)-{vdd}/2))
.ends msc_fdac

.subckt msc_chargepump EARLY LATE CP_EN VBN VBP VMID VTOP VDD VSS
Bpump VSS RC I = 1u*(V(EARLY)-V(LATE))/{vdd}*V(CP_EN)/{vdd}
Rrc RC VMID 10k
Crc RC VSS 0.5p
Btrim VDD VTOP I = 20u-7.8n*(V(RC)-V(VMID))/10m
.ends msc_chargepump

.subckt msc_latch LCLK INP INM OS0 OS1 OS2 OS3 OS4 EARLY LATE VDD VSS
* The stand-in ring puts the clock at the falling crossing of P1 and P3, not the rising one that
* the transistor ring gives, so this comparator reads the other way round.
Bcompare COMPARE VSS V = {vdd}*0.5*(1+tanh(200*(V(INM)-V(INP))))
abridge [COMPARE LCLK] [compare_d lclk_d] bridge_in
aflop compare_d lclk_d NULL NULL early_d late_d flop
aout [early_d late_d] [EARLY LATE] bridge_out
.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.ends msc_latch

.subckt msc_tspc TAP RST CLK_DIV VDD VSS
abridge [TAP] [tap_d] bridge_in
adivide tap_d divided_d divide8
aout [divided_d] [CLK_DIV] bridge_out
.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model divide8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p)
.ends msc_tspc

.subckt msc_outbuf P3 P1 VTOP CLK_ADC TAP VDD VSS
Bclock DRIVE VSS V = {vdd}*0.5*(1+tanh(100*(V(P1)-V(P3))))
Rdrive DRIVE CLK_ADC 100
Btap TAP_DRIVE VSS V = {vdd}*0.5*(1+tanh(100*(V(P1)-V(P3))))
Rtap TAP_DRIVE TAP 1k
.ends msc_outbuf

.subckt msc_bias EN VBP VBN VMID VDD VSS
Vbp VBP VSS 0.3
Vbn VBN VSS 0.3
Vmid VMID VSS 0.35
.ends msc_bias
