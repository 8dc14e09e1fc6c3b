* swing_code: tank swing of the whole macro against the tail code, kicked from its operating point

* STROBE stays low for the whole run, so the comparator is held in reset: the macro's top level
* with the comparator as its input pair's gate load (benches/held_top.py), which halves the run time
.include benches/ccnf_vco_held.sp

* The code steps down 59, 48, 40, 32, one window each. The swing is read over the last 10 ns of a
* window, after the oscillation has built up from the kick or relaxed from the code above.
.param t_step1=40n t_step2=70n t_step3=100n t_stop=130n t_read=10n
.csparam t_step1={t_step1}
.csparam t_step2={t_step2}
.csparam t_step3={t_step3}
.csparam t_stop={t_stop}
.csparam t_read={t_read}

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

* code bits through the logic's 1 k, 100 ps edges: 59 = 111011, 48 = 110000, 40 = 101000, 32 = 100000
.param e=100p
VC5 c5s 0 {vddd}
VC4 c4s 0 pwl(0 {vddd} {t_step2} {vddd} {t_step2+e} 0)
VC3 c3s 0 pwl(0 {vddd} {t_step1} {vddd} {t_step1+e} 0 {t_step2} 0 {t_step2+e} {vddd} {t_step3} {vddd} {t_step3+e} 0)
VC2 c2s 0 0
VC1 c1s 0 pwl(0 {vddd} {t_step1} {vddd} {t_step1+e} 0)
VC0 c0s 0 pwl(0 {vddd} {t_step1} {vddd} {t_step1+e} 0)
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

XVCO vdda vddd 0 vtune iref vref vtgt c5 c4 c3 c2 c1 c0 stb deten band2 band1 band0 cmp outp outn ccnf_vco_held

* comparator output load, and the 50 ohm pull-ups with pad capacitance
CCMP cmp 0 10f
ROP vdda outp 50
RON vdda outn 50
COP outp 0 300f
CON outn 0 300f

* kick: 0.3 ns of 1 mA across the tank, about 0.2 V differential
IKICK xvco.tn xvco.tp pulse(0 1m 1n 100p 100p 300p 1)

EDIFF diff 0 xvco.tp xvco.tn 1

* The run takes reltol 1e-3 in place of the project's 1e-4, and steps of up to 5.8 ps, for a sixth
* fewer iterations. The trapezoidal rule reads the frequency low by about (omega*dt)^2/12, so f_mid_ghz
* reads 0.09% below its value at 1e-4 and 5 ps, and every swing moves by less than 0.2%.
.options reltol=1e-3

.control
set noaskquit
save v(xvco.tp) v(xvco.tn) v(diff)
tran 5p $&t_stop 0 5.8p

* swing on each side at the end of each window
set codes = ( 59 48 40 32 )
let window = 0
foreach code $codes
  let tend = t_step1
  if window = 1
    let tend = t_step2
  end
  if window = 2
    let tend = t_step3
  end
  if window = 3
    let tend = t_stop
  end
  let tbegin = tend - t_read
  benches/measure/swing xvco.tp $&tbegin $&tend
  let swing_p = swing_mv
  benches/measure/swing xvco.tn $&tbegin $&tend
  let swing_n = swing_mv
  echo "swing_c{$code}_mv = $&swing_p"
  echo "swing_c{$code}_mv = $&swing_n"
  let window = window + 1
end

* frequency at code 59 over the read window
let tbegin = t_step1 - t_read
benches/measure/frequency diff $&tbegin $&t_step1 40
echo "f_mid_ghz = $&frequency_ghz"
quit 0
.endc

.end
