* calibrate: the whole macro with its search logic, from the operating point through the search and the tuning range

.include circuit/ccnf_vco.sp
.include sar_io.sp

* timing: reset is released at 20 ns, between clock edges. The search holds code 32 for its start-up
* delay, DONE rises on the 66th clock edge after release (1330 ns), and the final code settles with
* the detector off for 90 ns. The swing and the supply current are read over the 40 ns before VTUNE
* moves, and each end of VTUNE is counted over 100 periods from 40 ns after its step.
.param t_release=20n t_read=1460n t_low=1460n t_high=1530n t_stop=1595n
.csparam t_read={t_read}
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_stop={t_stop}
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references: IREF from a high-impedance source, VREF and VTGT through 1 k with decoupling
IREF vdda iref 20u
VREFS vref_src 0 0.85
RREF vref_src vref 1k
CREF vref 0 2p
VTGTS vtgt_src 0 1.15
RTGT vtgt_src vtgt 1k
CTGT vtgt 0 2p

* VTUNE from the loop filter: mid-range, then the low and the high end
VTUNES vtune_src 0 pwl(0 {vdd/2} {t_low} {vdd/2} {t_low+10n} 0.15 {t_high} 0.15 {t_high+10n} {vdd-0.15})
RTUNE vtune_src vtune 1k

* 50 MHz clock through 50 ohm, reset released through 1 k
VCLK clk_src 0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {t_release} 0 {t_release+1n} {vddd})
RRST rst_src rst_n 1k

* search logic and the macro
XSAR clk rst_n cmp code5 code4 code3 code2 code1 code0 stb done miss deten vddd 0 sar_io
* the default band, or a row's
.param band=1
.include band_pins.sp

XVCO vdda vddd 0 vtune iref vref vtgt code5 code4 code3 code2 code1 code0 stb deten band2 band1 band0 cmp outp outn ccnf_vco

* 50 ohm pull-ups with pad capacitance, logic output loads
ROP vdda outp 50
RON vdda outn 50
COP outp 0 300f
CON outn 0 300f
CDONE done 0 10f
CMISS miss 0 10f

* Kick: 0.3 ns of 1 mA across the tank, about 0.2 V differential. The run starts from the operating
* point, so the kick only saves the build-up from noise that the startup bench covers. The noise
* source's 50 ps steps cost a fifth more time points over the whole run.
IKICK xvco.tn xvco.tp pulse(0 1m 1n 100p 100p 300p 1)

* differential tank voltage for the frequency count
EDIFF diff 0 xvco.tp xvco.tn 1

.control
set noaskquit

save v(xvco.tp) v(xvco.tn) v(xvco.ep) v(xvco.en) v(xvco.xcore.xsp_b) v(xvco.xcore.xsn_b) v(diff) v(outp) v(outn) v(vdda)
+ v(xvco.xbuf.tail) v(xvco.xdet.hold) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(done) v(miss) v(stb) v(cmp) i(vdda) i(vddd) i(l.xvco.xl.l1) i(l.xvco.xl.l2)
* The XSPICE bridges would make ngspice cut TRTOL from 7 to 1 for the whole circuit, which
* takes 70% more time points. TRTOL stays at 7 and the step is held to 4 ps instead, which keeps
* the band ends within 0.06% of a TRTOL 1 run at tt and slow (note on run time).
set xtrtol=7
tran 5p $&t_stop 0 4p

* emitter set point at the operating point, before the oscillation builds up
let ve_op = 0.5*(v(xvco.ep)[0] + v(xvco.en)[0])

* search result at the read time
let tr = t_read - 1n
let half = vddd_level/2
benches/measure/logic_level done $&tr $&half
if logic_value = 0
  echo "error: DONE is low at the read time, the search did not finish"
  quit 1
end
benches/measure/logic_level miss $&tr $&half
let miss = logic_value
benches/measure/code code $&tr $&half
echo "code = $&code_value"
echo "miss = $&miss"

* swing and emitter set point over the 40 ns before VTUNE moves
let tw = t_low - 40n
benches/measure/swing xvco.tp $&tw $&t_low
let swing_p = swing_mv
benches/measure/swing xvco.tn $&tw $&t_low
let swing_n = swing_mv
let error_p = (swing_p - 300)/3
let error_n = (swing_n - 300)/3
echo "swing_mv = $&swing_p"
echo "swing_mv = $&swing_n"
echo "swing_error_pct = $&error_p"
echo "swing_error_pct = $&error_n"

meas tran ep_avg avg v(xvco.ep) from=$&tw to=$&t_low
meas tran en_avg avg v(xvco.en) from=$&tw to=$&t_low
meas tran icp_avg avg i(l.xvco.xl.l1) from=$&tw to=$&t_low
meas tran icn_avg avg i(l.xvco.xl.l2) from=$&tw to=$&t_low
let ve_avg = 0.5*(ep_avg + en_avg)
let ve_shift = 1000*(ve_avg - ve_op)
let collector_p = -1000*icp_avg
let collector_n = 1000*icn_avg
echo "ve_op_v = $&ve_op"
echo "ve_avg_v = $&ve_avg"
echo "ve_shift_mv = $&ve_shift"
echo "collector_ma = $&collector_p"
echo "collector_ma = $&collector_n"

* supply current after calibration, output stage included
meas tran idda avg i(vdda) from=$&tw to=$&t_low
meas tran iddd avg i(vddd) from=$&tw to=$&t_low
let supply = -1000*(idda + iddd)
echo "supply_ma = $&supply"

* peak collector-emitter voltage of every npn with RF on it, over the whole calibrated run: from
* DONE through mid VTUNE and both of its ends
benches/measure/rise_time done $&half
let t_done = rise_at
benches/measure/peak_difference xvco.tp xvco.ep $&t_done $&t_stop
echo "vce_peak_v = $&peak_v"
benches/measure/peak_difference xvco.tn xvco.en $&t_done $&t_stop
echo "vce_peak_v = $&peak_v"
benches/measure/peak_difference outp xvco.xbuf.tail $&t_done $&t_stop
echo "vce_peak_v = $&peak_v"
benches/measure/peak_difference outn xvco.xbuf.tail $&t_done $&t_stop
echo "vce_peak_v = $&peak_v"
benches/measure/peak_difference vdda xvco.xdet.hold $&t_done $&t_stop
echo "vce_peak_v = $&peak_v"

* Largest base-collector forward voltage of each Q1 over the same run. Q1 stays out of saturation
* while it is below 0.4 V: at slow the base current only starts to rise at 0.66 V.
benches/measure/peak_difference xvco.xcore.xsp_b xvco.tp $&t_done $&t_stop
echo "vbc_forward_v = $&peak_v"
benches/measure/peak_difference xvco.xcore.xsn_b xvco.tn $&t_done $&t_stop
echo "vbc_forward_v = $&peak_v"

* frequency at each end of VTUNE, 100 periods from 40 ns after its step
let ts = t_low + 40n
benches/measure/frequency diff $&ts $&t_high 100
let f_low = frequency_ghz
let ts = t_high + 40n
benches/measure/frequency diff $&ts $&t_stop 100
let f_high = frequency_ghz
let span = 1000*(f_high - f_low)
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "span_mhz = $&span"
quit 0
.endc

.end
