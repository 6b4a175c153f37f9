* msc_tracking_cosim co-simulation demo: one skip in two at gear 0 with EARLY held, then gear 1 and the lock gear

.include header.sp
.options method=trap

.subckt load_inverter in out vdd vss
Nload_p out in vdd vdd pmos_lvt l=20n nfin=2 $ same as the fdac input inverter
Nload_n out in vss vss nmos_lvt l=20n nfin=2 $ same as the fdac input inverter
.ends

Vdd vdd 0 {vdd}

* CLK_REF, 400 MHz through a 100 ohm source and an inverter, rising at 1.25 ns + 2.5 ns k
Vclk clk_source 0 PULSE({vdd} 0 1.25n 50p 50p 1.2n 2.5n)
Rclk clk_source clk_gate 100
Nclk_p CLK_REF clk_gate vdd vdd pmos_lvt l=20n nfin=4 $ drives the bridge and a wire with 10 ps edges
Nclk_n CLK_REF clk_gate 0 0 nmos_lvt l=20n nfin=4 $ drives the bridge and a wire with 10 ps edges
Cclk CLK_REF 0 {0.15f*cap_scale*wire_scale}

* EARLY held high through a latch-like output stage
Rearly 0 early_gate 100
Nearly_p EARLY early_gate vdd vdd pmos_lvt l=20n nfin=2 $ stands in for the latch output stage
Nearly_n EARLY early_gate 0 0 nmos_lvt l=20n nfin=2 $ stands in for the latch output stage

* controls, changed 1 ns before the edge they act on: reset until edge 2, load at
* edge 2, tracking and skips at gear 0 from edge 3, gear 1 from edge 25 and gear 3
* from edge 30
Vreset TRK_RESET 0 PWL(0 {vdd} 5.3n {vdd} 5.35n 0)
Vload TRK_LOAD 0 PWL(0 0 5.3n 0 5.35n {vdd} 7.8n {vdd} 7.85n 0)
Vtrack TRK_ENABLE 0 PWL(0 0 7.8n 0 7.85n {vdd})
Vservo SERVO_ENABLE 0 PWL(0 0 7.8n 0 7.85n {vdd})
Rinject preset_high TRK_INJECT 1
Vgear1 TRK_GEAR1 0 PWL(0 0 75.3n 0 75.35n {vdd})
Vgear0 TRK_GEAR0 0 PWL(0 0 62.8n 0 62.85n {vdd})

* DAC preset 300 and SKEW preset 100
Vhigh preset_high 0 {vdd}
Rd8 preset_high DAC_PRESET8 1
Rd7 0 DAC_PRESET7 1
Rd6 0 DAC_PRESET6 1
Rd5 preset_high DAC_PRESET5 1
Rd4 0 DAC_PRESET4 1
Rd3 preset_high DAC_PRESET3 1
Rd2 preset_high DAC_PRESET2 1
Rd1 0 DAC_PRESET1 1
Rd0 0 DAC_PRESET0 1
Rs7 0 SKEW_PRESET7 1
Rs6 preset_high SKEW_PRESET6 1
Rs5 preset_high SKEW_PRESET5 1
Rs4 0 SKEW_PRESET4 1
Rs3 0 SKEW_PRESET3 1
Rs2 preset_high SKEW_PRESET2 1
Rs1 0 SKEW_PRESET1 1
Rs0 0 SKEW_PRESET0 1

.include msc_tracking_cosim.sp

* fdac, SKEW bank and pulse generator inputs as loads
Xload_d0 D0 nd0 vdd 0 load_inverter
Xload_d1 D1 nd1 vdd 0 load_inverter
Xload_d2 D2 nd2 vdd 0 load_inverter
Xload_d3 D3 nd3 vdd 0 load_inverter
Xload_d4 D4 nd4 vdd 0 load_inverter
Xload_d5 D5 nd5 vdd 0 load_inverter
Xload_d6 D6 nd6 vdd 0 load_inverter
Xload_d7 D7 nd7 vdd 0 load_inverter
Xload_d8 D8 nd8 vdd 0 load_inverter
Xload_s0 SKEW0 ns0 vdd 0 load_inverter
Xload_s1 SKEW1 ns1 vdd 0 load_inverter
Xload_s2 SKEW2 ns2 vdd 0 load_inverter
Xload_s3 SKEW3 ns3 vdd 0 load_inverter
Xload_s4 SKEW4 ns4 vdd 0 load_inverter
Xload_s5 SKEW5 ns5 vdd 0 load_inverter
Xload_s6 SKEW6 ns6 vdd 0 load_inverter
Xload_s7 SKEW7 ns7 vdd 0 load_inverter
Xload_inj INJ_EN ninj vdd 0 load_inverter
Xload_rail TRK_AT_RAIL nrail vdd 0 load_inverter

.control
set tstop = 80n

* Keep the largest step under the d_cosim delay (10 ps).
tran 5p $tstop 0 5p
rusage trantime tranpoints

* end time reached
let tlast = time[length(time) - 1]
if tlast < 79.9n
  echo "ERROR: transient stopped at $&tlast s"
  quit 1
end
echo "transient reached $&tlast s"

let half = v(vdd)[0] / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half)
+ + 16 * (v(d4) gt half) + 32 * (v(d5) gt half) + 64 * (v(d6) gt half) + 128 * (v(d7) gt half)
+ + 256 * (v(d8) gt half)
let skew = (v(skew0) gt half) + 2 * (v(skew1) gt half) + 4 * (v(skew2) gt half)
+ + 8 * (v(skew3) gt half) + 16 * (v(skew4) gt half) + 32 * (v(skew5) gt half)
+ + 64 * (v(skew6) gt half) + 128 * (v(skew7) gt half)
let injection = v(inj_en) gt half
let fraction = (v(trk_frac0) gt half) + 2 * (v(trk_frac1) gt half) + 4 * (v(trk_frac2) gt half)
+ + 8 * (v(trk_frac3) gt half) + 16 * (v(trk_frac4) gt half) + 32 * (v(trk_frac5) gt half)
+ + 64 * (v(trk_frac6) gt half) + 128 * (v(trk_frac7) gt half)

* DAC and fraction 0.55 ns after rising edge k, SKEW and INJ_EN 0.3 ns after the falling
* edge that follows it, which launches them
compose check_edges values 2 3 4 5 6 7 8 9 23 24 26 28 29 30
compose check_codes values 300 299 298 297 296 296 295 295 288 287 287 287 286 288
compose check_skews values 100 100 100 100 100 101 101 102 109 109 109 110 110 110
compose check_injection values 1 1 0 1 0 1 0 1 1 0 1 0 1 1
compose check_fractions values 128 128 128 128 128 128 128 128 128 128 64 0 192 128
let passed = 0
let failed = 0
echo "edge  time_ns  code  fraction  skew  inj_en"
let i = 0
while i < length(check_edges)
  let edge_now = check_edges[$&i]
  let t = 2.5n * edge_now + 1.8n
  let t_fall = 2.5n * edge_now + 2.8n
  meas tran code_now find code at=$&t
  meas tran fraction_now find fraction at=$&t
  meas tran skew_now find skew at=$&t_fall
  meas tran injection_now find injection at=$&t_fall
  let tns = t * 1e9
  echo "$&edge_now  $&tns  $&code_now  $&fraction_now  $&skew_now  $&injection_now"
  let miss = abs(code_now - check_codes[$&i]) + abs(skew_now - check_skews[$&i])
  let miss = miss + abs(injection_now - check_injection[$&i]) + abs(fraction_now - check_fractions[$&i])
  if miss > 0.5
    let failed = failed + 1
    echo "FAIL edge $&edge_now"
  else
    let passed = passed + 1
  end
  let i = i + 1
end
echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
