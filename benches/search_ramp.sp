* search_ramp: the whole macro with its search logic from a supply ramp, reset released once the supplies settle

.include circuit/ccnf_vco.sp
.include sar_io.sp

* timing: supplies and references ramp over 100 ns and reset is released 10 ns after. The search
* holds code 32 for its start-up delay, DONE rises on the 66th clock edge after release (1430 ns),
* and the final code settles for 150 ns with the detector off.
.param ramp=100n t_release=110n t_read=1580n t_stop=1630n
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam vddd_level={vddd}

* supplies
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 pwl(0 0 {ramp} {vddd})

* references: IREF from a high-impedance source, VREF and VTGT through 1 k with decoupling
IREF vdda iref pwl(0 0 {ramp} 20u)
VREFS vref_src 0 pwl(0 0 {ramp} 0.85)
RREF vref_src vref 1k
CREF vref 0 2p
VTGTS vtgt_src 0 pwl(0 0 {ramp} 1.15)
RTGT vtgt_src vtgt 1k
CTGT vtgt 0 2p

* VTUNE from the loop filter, mid-range
VTUNES vtune_src 0 pwl(0 0 {ramp} {vdd/2})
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

* Tank thermal noise, a white current across TP and TN in 50 ps samples. The co-simulated logic
* runs in one analysis only, so the level is not sized here: 0.71 uA is the sigma that the startup
* bench sizes from .noise at tt. It only seeds the oscillation, which the search does not time.
INOISE xvco.tp xvco.tn dc 0 trrandom(2 50p 0 0.71u)


.control
set noaskquit
save v(xvco.tp) v(xvco.tn) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(miss)
* TRTOL and the step as in calibrate, whose bridges they share (note on run time).
set xtrtol=7
tran 5p $&t_stop 0 4p

* search result at the read time
let half = vddd_level/2
benches/measure/logic_level done $&t_read $&half
if logic_value = 0
  echo "error: DONE is low at the read time, the search did not finish"
  quit 1
end
benches/measure/logic_level miss $&t_read $&half
let miss = logic_value
benches/measure/code code $&t_read $&half
echo "code = $&code_value"
echo "miss = $&miss"

* swing over the last 50 ns
let tw = t_stop - 50n
benches/measure/swing xvco.tp $&tw $&t_stop
let swing_p = swing_mv
benches/measure/swing xvco.tn $&tw $&t_stop
let swing_n = swing_mv
let error_p = (swing_p - 300)/3
let error_n = (swing_n - 300)/3
echo "swing_mv = $&swing_p"
echo "swing_mv = $&swing_n"
echo "swing_error_pct = $&error_p"
echo "swing_error_pct = $&error_n"
quit 0
.endc

.end
