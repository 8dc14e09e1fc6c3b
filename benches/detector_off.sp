* detector_off: tank swing and supply of the whole macro before and after DETEN falls, at a held code

.include circuit/ccnf_vco.sp

* The code is held at 32, the search's first trial. The swing is read over the 30 ns before
* DETEN falls and over the last 30 ns of the run. The detector's hold and filters only lose their
* bleed when DETEN falls, so 90 ns is enough for the tank to follow the change in its loading.
.param code=32 t_off=200n t_stop=320n t_read=30n
.csparam t_off={t_off}
.csparam t_stop={t_stop}
.csparam t_read={t_read}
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

* VTUNE at mid-range from the loop filter
VTUNES vtune_src 0 {vdd/2}
RTUNE vtune_src vtune 1k

* code bits and DETEN through the logic's 1 k; DETEN falls with a 100 ps edge at t_off
.param b5={vddd*floor(code/32)-2*vddd*floor(code/64)}
.param b4={vddd*floor(code/16)-2*vddd*floor(code/32)}
.param b3={vddd*floor(code/8)-2*vddd*floor(code/16)}
.param b2={vddd*floor(code/4)-2*vddd*floor(code/8)}
.param b1={vddd*floor(code/2)-2*vddd*floor(code/4)}
.param b0={vddd*floor(code/1)-2*vddd*floor(code/2)}
VC5 c5s 0 {b5}
VC4 c4s 0 {b4}
VC3 c3s 0 {b3}
VC2 c2s 0 {b2}
VC1 c1s 0 {b1}
VC0 c0s 0 {b0}
RC5 c5s c5 1k
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k
RSTB 0 stb 1k
VDETEN deten_s 0 pwl(0 {vddd} {t_off} {vddd} {t_off+100p} 0)
RDETEN deten_s deten 1k

* the default band, or a row's
.param band=1
.include band_pins.sp

XVCO vdda vddd 0 vtune iref vref vtgt c5 c4 c3 c2 c1 c0 stb deten band2 band1 band0 cmp outp outn ccnf_vco

* comparator output load, and the 50 ohm pull-ups with pad capacitance
CCMP cmp 0 10f
ROP vdda outp 50
RON vdda outn 50
COP outp 0 300f
CON outn 0 300f

* kick: 0.3 ns of 1 mA across the tank, about 0.2 V differential
IKICK xvco.tn xvco.tp pulse(0 1m 1n 100p 100p 300p 1)

.control
set noaskquit
save v(xvco.tp) v(xvco.tn) v(cmp) i(vdda) i(vddd)
tran 5p $&t_stop 0 5p

* detector on, then off
let ton_begin = t_off - t_read
let toff_begin = t_stop - t_read
benches/measure/swing xvco.tp $&ton_begin $&t_off
let on_p = swing_mv
benches/measure/swing xvco.tn $&ton_begin $&t_off
let on_n = swing_mv
benches/measure/swing xvco.tp $&toff_begin $&t_stop
let off_p = swing_mv
benches/measure/swing xvco.tn $&toff_begin $&t_stop
let off_n = swing_mv
let move_p = 100*(off_p - on_p)/on_p
let move_n = 100*(off_n - on_n)/on_n
echo "swing_on_mv = $&on_p"
echo "swing_on_mv = $&on_n"
echo "swing_off_mv = $&off_p"
echo "swing_off_mv = $&off_n"
echo "swing_move_pct = $&move_p"
echo "swing_move_pct = $&move_n"

* supply with the detector on and off; a failed measure would keep the 1 A set here
let idda_on = 1
let iddd_on = 1
let idda_off = 1
let iddd_off = 1
meas tran idda_on avg i(vdda) from=$&ton_begin to=$&t_off
meas tran iddd_on avg i(vddd) from=$&ton_begin to=$&t_off
meas tran idda_off avg i(vdda) from=$&toff_begin to=$&t_stop
meas tran iddd_off avg i(vddd) from=$&toff_begin to=$&t_stop
if abs(idda_on) > 0.1 | abs(iddd_on) > 0.1 | abs(idda_off) > 0.1 | abs(iddd_off) > 0.1
  echo "error: supply current not measured"
  quit 1
end
let supply_on = -1000*(idda_on + iddd_on)
let supply_off = -1000*(idda_off + iddd_off)
let share = supply_on - supply_off
echo "supply_on_ma = $&supply_on"
echo "supply_off_ma = $&supply_off"
echo "detector_share_ma = $&share"

* CMP must stay low once the detector is off
let half = vddd_level/2
let cmp_off_max = 10
meas tran cmp_off_max max v(cmp) from=$&toff_begin to=$&t_stop
if cmp_off_max > half
  echo "error: CMP is high with DETEN low"
  quit 1
end
quit 0
.endc

.end
