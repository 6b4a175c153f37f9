* msc_accumulator and msc_skew_servo in Icarus through d_cosim, between CLK_REF, EARLY, the fdac pins D0 to D8, SKEW, INJ_EN and the fraction TRK_FRAC7 to TRK_FRAC0

* Digital nodes carry a dig_ prefix, because ngspice ignores case and would merge
* a digital node named like an analog one through an automatic bridge.

* analog to digital
Atrk_in [CLK_REF TRK_RESET TRK_LOAD TRK_INJECT TRK_ENABLE TRK_GEAR1 TRK_GEAR0
+ SERVO_ENABLE EARLY DAC_PRESET8 DAC_PRESET7 DAC_PRESET6 DAC_PRESET5
+ DAC_PRESET4 DAC_PRESET3 DAC_PRESET2 DAC_PRESET1 DAC_PRESET0 SKEW_PRESET7
+ SKEW_PRESET6 SKEW_PRESET5 SKEW_PRESET4 SKEW_PRESET3 SKEW_PRESET2 SKEW_PRESET1
+ SKEW_PRESET0]
+ [dig_clk dig_reset dig_load dig_inject dig_track dig_gear1 dig_gear0
+ dig_servo dig_early dig_dac_preset8 dig_dac_preset7 dig_dac_preset6 dig_dac_preset5
+ dig_dac_preset4 dig_dac_preset3 dig_dac_preset2 dig_dac_preset1 dig_dac_preset0 dig_skew_preset7
+ dig_skew_preset6 dig_skew_preset5 dig_skew_preset4 dig_skew_preset3 dig_skew_preset2 dig_skew_preset1
+ dig_skew_preset0] trk_adc
.model trk_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* logic, vector bits listed from the top bit down
* The output delay must stay above the transient's largest step, so cap the
* step at 5 ps or less in every deck that includes these lines.
Atrk [dig_clk dig_reset dig_load dig_inject dig_track dig_gear1 dig_gear0
+ dig_servo dig_early dig_dac_preset8 dig_dac_preset7 dig_dac_preset6 dig_dac_preset5
+ dig_dac_preset4 dig_dac_preset3 dig_dac_preset2 dig_dac_preset1 dig_dac_preset0 dig_skew_preset7
+ dig_skew_preset6 dig_skew_preset5 dig_skew_preset4 dig_skew_preset3 dig_skew_preset2 dig_skew_preset1
+ dig_skew_preset0]
+ [dig_dac8 dig_dac7 dig_dac6 dig_dac5 dig_dac4 dig_dac3
+ dig_dac2 dig_dac1 dig_dac0 dig_skew7 dig_skew6 dig_skew5
+ dig_skew4 dig_skew3 dig_skew2 dig_skew1 dig_skew0 dig_inj_en
+ dig_at_rail dig_frac7 dig_frac6 dig_frac5 dig_frac4 dig_frac3 dig_frac2
+ dig_frac1 dig_frac0] trk_logic
.model trk_logic d_cosim simulation="ivlng" sim_args=["msc_tracking.vvp"] delay=10p

* digital to analog
* Each output reaches its pin through 1 kohm, about the output resistance of a small
* flip-flop of the kit at 0.7 V, with 20 ps edges, so that no ideal source sits on a pin
* of the analog blocks. An ideal 5 ps edge straight onto INJ_EN stopped a loop run at tt
* on too small a step.
Atrk_out [dig_dac8 dig_dac7 dig_dac6 dig_dac5 dig_dac4 dig_dac3
+ dig_dac2 dig_dac1 dig_dac0 dig_skew7 dig_skew6 dig_skew5
+ dig_skew4 dig_skew3 dig_skew2 dig_skew1 dig_skew0 dig_inj_en
+ dig_at_rail dig_frac7 dig_frac6 dig_frac5 dig_frac4 dig_frac3 dig_frac2
+ dig_frac1 dig_frac0]
+ [TRK_DRV_D8 TRK_DRV_D7 TRK_DRV_D6 TRK_DRV_D5 TRK_DRV_D4 TRK_DRV_D3
+ TRK_DRV_D2 TRK_DRV_D1 TRK_DRV_D0 TRK_DRV_SKEW7 TRK_DRV_SKEW6 TRK_DRV_SKEW5
+ TRK_DRV_SKEW4 TRK_DRV_SKEW3 TRK_DRV_SKEW2 TRK_DRV_SKEW1 TRK_DRV_SKEW0 TRK_DRV_INJ_EN
+ TRK_DRV_TRK_AT_RAIL TRK_DRV_FRAC7 TRK_DRV_FRAC6 TRK_DRV_FRAC5 TRK_DRV_FRAC4 TRK_DRV_FRAC3
+ TRK_DRV_FRAC2 TRK_DRV_FRAC1 TRK_DRV_FRAC0] trk_dac
.model trk_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
Rtrk_d8 TRK_DRV_D8 D8 1k
Rtrk_d7 TRK_DRV_D7 D7 1k
Rtrk_d6 TRK_DRV_D6 D6 1k
Rtrk_d5 TRK_DRV_D5 D5 1k
Rtrk_d4 TRK_DRV_D4 D4 1k
Rtrk_d3 TRK_DRV_D3 D3 1k
Rtrk_d2 TRK_DRV_D2 D2 1k
Rtrk_d1 TRK_DRV_D1 D1 1k
Rtrk_d0 TRK_DRV_D0 D0 1k
Rtrk_skew7 TRK_DRV_SKEW7 SKEW7 1k
Rtrk_skew6 TRK_DRV_SKEW6 SKEW6 1k
Rtrk_skew5 TRK_DRV_SKEW5 SKEW5 1k
Rtrk_skew4 TRK_DRV_SKEW4 SKEW4 1k
Rtrk_skew3 TRK_DRV_SKEW3 SKEW3 1k
Rtrk_skew2 TRK_DRV_SKEW2 SKEW2 1k
Rtrk_skew1 TRK_DRV_SKEW1 SKEW1 1k
Rtrk_skew0 TRK_DRV_SKEW0 SKEW0 1k
Rtrk_inj_en TRK_DRV_INJ_EN INJ_EN 1k
Rtrk_trk_at_rail TRK_DRV_TRK_AT_RAIL TRK_AT_RAIL 1k
Rtrk_frac7 TRK_DRV_FRAC7 TRK_FRAC7 1k
Rtrk_frac6 TRK_DRV_FRAC6 TRK_FRAC6 1k
Rtrk_frac5 TRK_DRV_FRAC5 TRK_FRAC5 1k
Rtrk_frac4 TRK_DRV_FRAC4 TRK_FRAC4 1k
Rtrk_frac3 TRK_DRV_FRAC3 TRK_FRAC3 1k
Rtrk_frac2 TRK_DRV_FRAC2 TRK_FRAC2 1k
Rtrk_frac1 TRK_DRV_FRAC1 TRK_FRAC1 1k
Rtrk_frac0 TRK_DRV_FRAC0 TRK_FRAC0 1k

* fraction loads
* The fraction only goes to probes, so each bit sees one small inverter and its wire, as
* TRK_AT_RAIL does in the loop deck, rather than an ideal open node.
Nload_frac7_p FRAC_LOAD7 TRK_FRAC7 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac7_n FRAC_LOAD7 TRK_FRAC7 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load7 FRAC_LOAD7 0 {0.15f*cap_scale*wire_scale}
Nload_frac6_p FRAC_LOAD6 TRK_FRAC6 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac6_n FRAC_LOAD6 TRK_FRAC6 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load6 FRAC_LOAD6 0 {0.15f*cap_scale*wire_scale}
Nload_frac5_p FRAC_LOAD5 TRK_FRAC5 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac5_n FRAC_LOAD5 TRK_FRAC5 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load5 FRAC_LOAD5 0 {0.15f*cap_scale*wire_scale}
Nload_frac4_p FRAC_LOAD4 TRK_FRAC4 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac4_n FRAC_LOAD4 TRK_FRAC4 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load4 FRAC_LOAD4 0 {0.15f*cap_scale*wire_scale}
Nload_frac3_p FRAC_LOAD3 TRK_FRAC3 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac3_n FRAC_LOAD3 TRK_FRAC3 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load3 FRAC_LOAD3 0 {0.15f*cap_scale*wire_scale}
Nload_frac2_p FRAC_LOAD2 TRK_FRAC2 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac2_n FRAC_LOAD2 TRK_FRAC2 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load2 FRAC_LOAD2 0 {0.15f*cap_scale*wire_scale}
Nload_frac1_p FRAC_LOAD1 TRK_FRAC1 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac1_n FRAC_LOAD1 TRK_FRAC1 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load1 FRAC_LOAD1 0 {0.15f*cap_scale*wire_scale}
Nload_frac0_p FRAC_LOAD0 TRK_FRAC0 VDD VDD pmos_lvt l=20n nfin=2
Nload_frac0_n FRAC_LOAD0 TRK_FRAC0 0 0 nmos_lvt l=20n nfin=2
Cw_frac_load0 FRAC_LOAD0 0 {0.15f*cap_scale*wire_scale}
