* trial_settle: how long the detector output takes to follow one search trial's code step

.include circuit/ccnf_vco.sp

* One search trial's code step, from code_a to code_b at t_step and back at t_return. The default is
* the largest step that the search makes near its answer at fast: from code 32, where a fast core
* swings well above the target, down to 16. At slow the first step goes up, from 32 to 48, and
* the deck runs with code_b = 48. DETP is read against its own final value, averaged over the
* last 20 ns of each window.
.param code_a=32 code_b=16
.param t_step=60n t_return=260n t_stop=460n
.csparam t_step={t_step}
.csparam t_return={t_return}
.csparam t_stop={t_stop}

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

* code bits through the logic's 1 k, 100 ps edges: code_a, then code_b, then code_a again
.param e=100p
.param a5={vddd*floor(code_a/32)-2*vddd*floor(code_a/64)} b5={vddd*floor(code_b/32)-2*vddd*floor(code_b/64)}
.param a4={vddd*floor(code_a/16)-2*vddd*floor(code_a/32)} b4={vddd*floor(code_b/16)-2*vddd*floor(code_b/32)}
.param a3={vddd*floor(code_a/8)-2*vddd*floor(code_a/16)} b3={vddd*floor(code_b/8)-2*vddd*floor(code_b/16)}
.param a2={vddd*floor(code_a/4)-2*vddd*floor(code_a/8)} b2={vddd*floor(code_b/4)-2*vddd*floor(code_b/8)}
.param a1={vddd*floor(code_a/2)-2*vddd*floor(code_a/4)} b1={vddd*floor(code_b/2)-2*vddd*floor(code_b/4)}
.param a0={vddd*floor(code_a/1)-2*vddd*floor(code_a/2)} b0={vddd*floor(code_b/1)-2*vddd*floor(code_b/2)}
VC5 c5s 0 pwl(0 {a5} {t_step} {a5} {t_step+e} {b5} {t_return} {b5} {t_return+e} {a5})
VC4 c4s 0 pwl(0 {a4} {t_step} {a4} {t_step+e} {b4} {t_return} {b4} {t_return+e} {a4})
VC3 c3s 0 pwl(0 {a3} {t_step} {a3} {t_step+e} {b3} {t_return} {b3} {t_return+e} {a3})
VC2 c2s 0 pwl(0 {a2} {t_step} {a2} {t_step+e} {b2} {t_return} {b2} {t_return+e} {a2})
VC1 c1s 0 pwl(0 {a1} {t_step} {a1} {t_step+e} {b1} {t_return} {b1} {t_return+e} {a1})
VC0 c0s 0 pwl(0 {a0} {t_step} {a0} {t_step+e} {b0} {t_return} {b0} {t_return+e} {a0})
RC5 c5s c5 1k
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k
RSTB 0 stb 1k
RDETEN vddd deten 1k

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
save v(xvco.tp) v(xvco.tn) v(xvco.detp) v(xvco.detm)
tran 5p $&t_stop 0 5p

* The band that a decision can tolerate: 3 mV on DETP, 1% of the 300 mV target, a quarter of the
* detector's own trip error limit and a twentieth of the calibrated swing limit. After its fast
* step the swing still drifts by about 1% over some hundreds of nanoseconds as the loops' slow
* poles settle, so a narrower band measures that drift, which no SETTLE count covers.
let band = 3m
let t_last = t_return - 20n
meas tran detp_b avg v(xvco.detp) from=$&t_last to=$&t_return
let t_last = t_stop - 20n
meas tran detp_a avg v(xvco.detp) from=$&t_last to=$&t_stop
meas tran detm avg v(xvco.detm) from=$&t_last to=$&t_stop
let err_b = abs(v(xvco.detp) - detp_b)
let err_a = abs(v(xvco.detp) - detp_a)
let t_cross_b = -1
let t_cross_a = -1
meas tran t_cross_b when err_b=$&band cross=last from=$&t_step to=$&t_return
meas tran t_cross_a when err_a=$&band cross=last from=$&t_return to=$&t_stop
if t_cross_b < 0 | t_cross_a < 0
  echo "error: DETP never came within its band of the final value"
  quit 1
end
let settle_b = (t_cross_b - t_step)*1e9
let settle_a = (t_cross_a - t_return)*1e9
let step_mv = 1000*(detp_a - detp_b)
echo "detp_step_mv = $&step_mv"
echo "settle_to_b_ns = $&settle_b"
echo "settle_back_ns = $&settle_a"
quit 0
.endc

.end
