* out_buffer_check: output buffer on a tank-like drive, 300 mV then 330 mV peak a side

.param fosc=5.5g
.param amp_low=0.30 amp_high=0.33
.param t_step=100n t_ramp=1n tstop=110n
.csparam fosc={fosc}
.csparam t_window={t_step - 10n}
.csparam t_step={t_step}
.csparam t_stop={tstop}

* supply and reference
VDDA vdda 0 {vdd}
IREF vdda iref 20u
RIREF vdda iref 1meg

* tank swing through 50 ohm a side, common level 60 mV under VDDA
BTP src_tp 0 V = ({vdd - 0.06}) + ({amp_low} + ({amp_high - amp_low})*min(max((time - {t_step})/{t_ramp}, 0), 1))*sin(6.283185307*{fosc}*time)
BTN src_tn 0 V = ({vdd - 0.06}) - ({amp_low} + ({amp_high - amp_low})*min(max((time - {t_step})/{t_ramp}, 0), 1))*sin(6.283185307*{fosc}*time)
RTP src_tp tp 50
RTN src_tn tn 50

* blocks, the buffer on its own ground return to read the tail
XBIAS iref nb pb vcm vbuf vdda 0 bias
XBUF tp tn vbuf nb outp outn vss_buffer out_buffer
VTAIL vss_buffer 0 0

* 50 ohm pull-ups and pads
RLP vdda outp 50
RLN vdda outn 50
CPADP outp 0 0.3p
CPADN outn 0 0.3p

* VCM and PB loads, one unit each
XMPU pu pb vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
RPU pu 0 50k
RVCM vcm 0 100meg

.options method=gear reltol=1e-4

.control
save v(tp) v(tn) v(src_tp) v(src_tn) v(outp) v(outn) v(xbuf.tail) i(vtail)
tran 1p $&t_stop 0 1p

* tail and output over the last 55 periods at 300 mV
* NB takes about 40 ns to recover from the kick that the tail's Cgd gives it when the drive
* starts at full swing, so we wait 90 ns before reading anything.
let vout = v(outp) - v(outn)
let vce_p = v(outp) - v(xbuf.tail)
let vce_n = v(outn) - v(xbuf.tail)
let tail_avg = -1e30
let out_max = -1e30
let out_min = 1e30
meas tran tail_avg avg i(vtail) from=$&t_window to=$&t_step
meas tran out_max max vout from=$&t_window to=$&t_step
meas tran out_min min vout from=$&t_window to=$&t_step
if tail_avg < -1e29 or out_max < -1e29 or out_min > 1e29
  echo "ERROR: out_buffer_check tail or swing measure failed"
  quit 1
end
let tail_ma = 1e3*tail_avg
let out_swing_mv = 1e3*(out_max - out_min)/2

* collector-emitter peaks and troughs at both swings
let vce_p_max = -1e30
let vce_n_max = -1e30
let vce_p_min = 1e30
let vce_n_min = 1e30
let tail_low = 1e30
meas tran vce_p_max max vce_p from=$&t_window to=$&t_stop
meas tran vce_n_max max vce_n from=$&t_window to=$&t_stop
meas tran vce_p_min min vce_p from=$&t_window to=$&t_stop
meas tran vce_n_min min vce_n from=$&t_window to=$&t_stop
meas tran tail_low min v(xbuf.tail) from=$&t_window to=$&t_stop
if vce_p_max < -1e29 or vce_n_max < -1e29 or vce_p_min > 1e29 or vce_n_min > 1e29 or tail_low > 1e29
  echo "ERROR: out_buffer_check vce measure failed"
  quit 1
end

echo "tail_ma = $&tail_ma"
echo "out_swing_mv = $&out_swing_mv"
echo "vce_peak_v = $&vce_p_max"
echo "vce_peak_v = $&vce_n_max"
echo "vce_min_v = $&vce_p_min"
echo "vce_min_v = $&vce_n_min"
echo "tail_min_v = $&tail_low"

* input admittance a side at fosc, from the fundamentals over the same 55 periods
linearize v(tp) v(tn) v(src_tp) v(src_tn)
* linearize keeps the 1 ps step of tran
let first = floor(t_window/1p + 0.5)
let last = floor(t_step/1p + 0.5) - 1
if length(time) < last + 1
  echo "ERROR: out_buffer_check linearize gave too few points"
  quit 1
end
let window = time[first,last]
if abs(window[0] - t_window) > 0.5p or abs(time[last + 1] - t_step) > 0.5p
  echo "ERROR: out_buffer_check window off the 1 ps grid"
  quit 1
end
let omega = 2*pi*fosc
let cosine = cos(omega*window)
let sine = sin(omega*window)
foreach node tp tn
  let volt = v($node)[first,last]
  let curr = (v(src_$node)[first,last] - volt)/50
  let va = 2*mean(volt*cosine)
  let vb = -2*mean(volt*sine)
  let ia = 2*mean(curr*cosine)
  let ib = -2*mean(curr*sine)
  let vsq = va^2 + vb^2
  if vsq < 0.2^2
    echo "ERROR: out_buffer_check no drive on $node"
    quit 1
  end
  let conductance = (ia*va + ib*vb)/vsq
  let susceptance = (ib*va - ia*vb)/vsq
  let input_cap_ff = 1e15*susceptance/omega
  let input_res_kohm = 1e-3/conductance
  let drive_mv = 1e3*sqrt(vsq)
  echo "input_cap_ff = $&input_cap_ff"
  echo "input_res_kohm = $&input_res_kohm"
  echo "drive_mv = $&drive_mv"
end

quit 0
.endc

.end
