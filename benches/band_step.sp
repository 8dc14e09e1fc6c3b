* band_step: the whole macro oscillating at code 32 while BAND steps from band 1 to 0 and then to 7

* STROBE stays low for the whole run, so the comparator is held in reset: the macro's top level
* with the comparator as its input pair's gate load (benches/held_top.py)
.include benches/ccnf_vco_held.sp

* Kicked at 1 ns, the oscillation has settled in the default band 1 by 30 ns. BAND steps to the
* lowest band 0 at t_low and to the highest band 7 at t_high, and each window is read over its last
* t_read. In band 7 the off bits' switch nodes rise to VDDD through their 50 k, so that window ends
* 100 ns after its step; the frequency in it still creeps up as the junctions' capacitance falls.
* f_after_high_drift_20ns_pct prints by how much, and bitk_node_gap_mv how far each bit's switch
* node still is below VDDD.
.param t_low=40n t_high=80n t_stop=180n t_read=10n
.csparam t_low={t_low}
.csparam t_high={t_high}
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

* code 32 (100000) from the logic's rails, strobe held low, DETEN high
RC5 vddd c5 1k
RC4 0 c4 1k
RC3 0 c3 1k
RC2 0 c2 1k
RC1 0 c1 1k
RC0 0 c0 1k
RSTB 0 stb 1k
RDETEN vddd deten 1k

* BAND[2:0] as the controller drives them, 100 ps edges through 1 k: band 1 (001), band 0 (000)
* from t_low, band 7 (111) from t_high
.param e=100p
VB2 b2s 0 pwl(0 0 {t_high} 0 {t_high+e} {vddd})
VB1 b1s 0 pwl(0 0 {t_high} 0 {t_high+e} {vddd})
VB0 b0s 0 pwl(0 {vddd} {t_low} {vddd} {t_low+e} 0 {t_high} 0 {t_high+e} {vddd})
RB2 b2s band2 1k
RB1 b1s band1 1k
RB0 b0s band0 1k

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

* reltol 1e-3 and steps of up to 5.8 ps, as swing_code takes them (its deck gives the trade)
.options reltol=1e-3

.control
set noaskquit
save v(xvco.tp) v(xvco.tn) v(diff) v(xvco.xbank.xb0.a) v(xvco.xbank.xb1.a) v(xvco.xbank.xb2.a)
tran 5p $&t_stop 0 5.8p

* swing on each tank node, and the frequency over 40 periods, in the last t_read of each window
set windows = ( before after_low after_high )
let window = 0
foreach name $windows
  let tend = t_low
  if window = 1
    let tend = t_high
  end
  if window = 2
    let tend = t_stop
  end
  let tbegin = tend - t_read
  benches/measure/swing xvco.tp $&tbegin $&tend
  let swing_p = swing_mv
  benches/measure/swing xvco.tn $&tbegin $&tend
  let swing_n = swing_mv
  echo "swing_{$name}_mv = $&swing_p"
  echo "swing_{$name}_mv = $&swing_n"
  benches/measure/frequency diff $&tbegin $&tend 40
  echo "f_{$name}_ghz = $&frequency_ghz"
  let window = window + 1
end
let f_after_high = frequency_ghz

* Settling in band 7: the frequency over the window's 40 periods against 40 periods that end 20 ns
* earlier, and each bit's switch node (P side) averaged over the window, below VDDD.
let tend = t_stop - 20e-9
let tbegin = tend - t_read
benches/measure/frequency diff $&tbegin $&tend 40
let f_earlier = frequency_ghz
let drift = 100*(f_after_high/f_earlier - 1)
echo "f_after_high_drift_20ns_pct = $&drift"
let tbegin = t_stop - t_read
foreach bit 0 1 2
  let node_avg = -1
  meas tran node_avg avg v(xvco.xbank.xb{$bit}.a) from=$&tbegin to=$&t_stop
  if node_avg < 0
    echo "error: no average of bit {$bit}'s switch node in band 7"
    quit 1
  end
  let gap = 1000*(vddd_level - node_avg)
  echo "bit{$bit}_node_gap_mv = $&gap"
end
quit 0
.endc

.end
