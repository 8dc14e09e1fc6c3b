* startup: the whole macro from a supply ramp at code 48, tank noise from a seeded source

* STROBE stays low for the whole run, so the comparator is held in reset: the macro's top level
* with the comparator as its input pair's gate load (benches/held_top.py), which halves the run time
.include benches/ccnf_vco_held.sp

* supplies and references ramp together over 100 ns
.param ramp=100n
.csparam ramp={ramp}
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 pwl(0 0 {ramp} {vddd})
IREF vdda iref pwl(0 0 {ramp} 20u)
VREFS vref_src 0 pwl(0 0 {ramp} 0.85)
RREF vref_src vref 1k
VTGTS vtgt_src 0 pwl(0 0 {ramp} 1.15)
RTGT vtgt_src vtgt 1k
VTUNES vtune_src 0 pwl(0 0 {ramp} {vdd/2})
RTUNE vtune_src vtune 1k

* code 48 from the logic's rails, strobe held low
RC5 vddd c5 1k
RC4 vddd c4 1k
RC3 0 c3 1k
RC2 0 c2 1k
RC1 0 c1 1k
RC0 0 c0 1k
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

* tank thermal noise: white current across TP and TN, 50 ps samples (flat to 10 GHz), sigma set below
* from .noise, until t_quiet
.param noise_sigma=1n t_quiet=350n
.csparam t_quiet={t_quiet}
VNOISE nref 0 dc 0 ac 1
RNOISE nref 0 1k
INOISE xvco.tp xvco.tn dc 0 trrandom(2 50p 0 {noise_sigma})
IZ xvco.tp xvco.tn dc 0 ac 0

* reltol 5e-4 in place of the project's 1e-4 takes 28% fewer Newton iterations and moves the
* swing at 500 ns by at most 0.35% (note on run time).
.options reltol=5e-4

.control
set noaskquit

* Noise density across the tank at the operating point before the ramp, with every supply at 0,
* as a current through the tank impedance. This is the thermal noise of the passive tank and its
* loads.
op
noise v(xvco.tp, xvco.tn) vnoise lin 3 5.4e9 5.6e9
setplot previous
let vnoise = onoise_spectrum[1]
if vnoise > 0
  set vnoise_text = "$&vnoise"
else
  echo "error: .noise gave no number across the tank"
  quit 1
end
alter iz acmag = 1
ac lin 3 5.4e9 5.6e9
let zmid = abs(v(xvco.tp)[1] - v(xvco.tn)[1])
let inoise_density = $vnoise_text / zmid
echo "tank noise: $vnoise_text V/rtHz across $&zmid ohm"
let sigma = inoise_density / sqrt(2*50e-12)
echo "tank noise: $&inoise_density A/rtHz, sigma $&sigma A"
alterparam noise_sigma = $&sigma
alter iz acmag = 0
reset

save v(xvco.tp) v(xvco.tn)

* The noise only seeds the oscillation, which at slow stands 60 dB above it by 340 ns. The run stops
* at t_quiet and resumes with the noise at zero and its sample period past the end, because the
* source keeps a breakpoint at every sample while it runs, whatever its value. The stop is deleted
* first, or the run would stop again at once.
* Steps of up to 10 ps are enough, since the truncation error keeps most of them below 7 ps once the
* core oscillates.
stop when time > $&t_quiet
tran 10p 500n 0 10p
alter @inoise[trrandom] = [ 2 1 0 0 0 ]
delete all
resume

benches/measure/swing xvco.tp 480n 500n
echo "swing_mv = $&swing_mv"
let swing_end = swing_mv
benches/measure/swing xvco.tn 480n 500n
echo "swing_mv = $&swing_mv"

* Power-up time, from the end of the supply ramp until the differential swing first reaches 90%
* of its value at 500 ns. It bounds the search's start-up delay.
let crossing_level = 2*0.9*swing_end/1000
let up_wave = v(xvco.tp) - v(xvco.tn)
let t_up = -1
meas tran t_up when up_wave=$&crossing_level rise=1
if t_up < 0
  echo "error: the swing never reached 90% of its final value"
  quit 1
end
let powerup = (t_up - ramp)/1n
echo "powerup_ns = $&powerup"
quit 0
.endc

.end
