* detector_trip: peak detector and StrongARM, tank swing ramped through the trip point

.param fosc=5.5g
.param amp_start=0.265 amp_stop=0.295
.param strobe_first=300n strobe_period=140n strobe_count=8
.param enable_on={strobe_first - 200n} filter_lag=10n
.param ramp_start={strobe_first} ramp_time={(strobe_count - 1)*strobe_period}
.param tstop={strobe_first + (strobe_count - 1)*strobe_period + 25n}
.csparam fosc={fosc}
.csparam strobe_first={strobe_first}
.csparam strobe_period={strobe_period}
.csparam strobe_count={strobe_count}
.csparam filter_lag={filter_lag}
.csparam vddd_level={vddd}
.csparam tstop={tstop}

* supplies, the logic cells on their own
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VLOG vlog 0 {vddd}
VBIAS vbias 0 {vdd}

* references through 1 k
VREFS vref_src 0 0.85
RREF vref_src vref 1k
VTGTS vtgt_src 0 1.15
RTGT vtgt_src vtgt 1k

* NB as the bias block makes it, with its PB branch on its own supply
IREF vbias iref 20u
XMNR1 iref iref 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMNR2 iref iref 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XRNB iref nb 0 rppd w=1u l=6u b=0
XCNB nb 0 cap_cmim w=26u l=26u
XMNP1 pb nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMNP2 pb nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMPP1 pb pb vbias vbias sg13_hv_pmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XMPP2 pb pb vbias vbias sg13_hv_pmos w=5u l=1u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
XCPB pb vbias cap_cmim w=26u l=26u

* tank swing through the tank's 200 ohm
BTP tp_src 0 V = {vdd - 0.06} + ({amp_start} + {(amp_stop - amp_start)/ramp_time}*min(max(time - {ramp_start}, 0), {ramp_time}))*sin(6.283185307*{fosc}*time)
BTN tn_src 0 V = {vdd - 0.06} - ({amp_start} + {(amp_stop - amp_start)/ramp_time}*min(max(time - {ramp_start}, 0), {ramp_time}))*sin(6.283185307*{fosc}*time)
RTP tp_src tp 200
RTN tn_src tn 200
VSENSE tp tp_det 0

* strobe and DETEN from kit buffers, as the search logic drives them
* The first 300 ns, with one strobe before DETEN rises, are those of detector_enable, so the ramp
* starts from the state whose time to ready that bench reads.
VSTB strobe_src strobe_ramp PULSE(0 {vddd} {enable_on - 80n} 150p 150p 20n 1 1)
VSTR strobe_ramp 0 PULSE(0 {vddd} {strobe_first} 150p 150p 20n {strobe_period})
RSTB strobe_src strobe_in 1k
XSTB strobe strobe_in vlog 0 sg13g2_buf_2
VEN deten_src 0 PWL(0 0 {enable_on} 0 {enable_on + 150p} {vddd})
REN deten_src deten_in 1k
XEN deten deten_in vlog 0 sg13g2_buf_2

* blocks under test
XDET tp_det tn vref vtgt detp detm nb deten vdda vddd 0 peak_detector
XCMP detp detm strobe deten cmp vdda vddd 0 strongarm

* wire loads
XWTP tp_det 0 cparasitic c=5f
XWTN tn 0 cparasitic c=5f
XWDP detp 0 cparasitic c=10f
XWDM detm 0 cparasitic c=10f
XWSTB strobe 0 cparasitic c=5f
XWEN deten 0 cparasitic c=5f
XWCMP cmp 0 cparasitic c=5f

* CMP receiver
XRX cmp_rx cmp vlog 0 sg13g2_buf_1

.options method=gear

.control
save v(tp) v(tn) v(detp) v(detm) v(cmp) v(strobe) v(xdet.repl) v(xdet.replo) i(VDDA) i(VDDD) i(VSENSE)
tran 10p $&tstop 0 10p

let omega = 2*pi*fosc
let period = 1/fosc
let vtp = v(tp)
let vtn = v(tn)
let cosine = cos(omega*time)
let sine = sin(omega*time)
let dside = (vtp - vtn)/2
let dcos = dside*cosine
let dsin = dside*sine
let half = vddd_level/2

* A failed meas keeps the old value, so each result starts from a sentinel and is checked.
let missing = 1e30

* read CMP at the end of every strobe
let found = -1
let index = 0
while index < strobe_count
  let tread = strobe_first + index*strobe_period + 19.5n
  let cmp_read = missing
  meas tran cmp_read find v(cmp) at=$&tread
  if cmp_read >= missing
    echo "error: CMP not read"
    quit 1
  end
  if cmp_read > half
    if found < 0
      let found = index
    end
  else
    if found >= 0
      echo "error: CMP fell back to 0 after the trip"
      quit 1
    end
  end
  let index = index + 1
end
if found < 1
  echo "error: CMP did not go from 0 to 1 over the ramp"
  quit 1
end

* detector difference and swing at every strobe
* The swing is the fundamental over 20 periods ending one filter constant before the strobe.
let difference = vector(strobe_count)
let swing = vector(strobe_count)
let common = vector(strobe_count)
let slot = 0
while slot < strobe_count
  let tstrobe = strobe_first + slot*strobe_period
  let tbefore = tstrobe - 0.2n
  let tend = tstrobe - filter_lag
  let tbegin = tend - 20*period
  let dp_read = missing
  let dm_read = missing
  let sin_sum = missing
  let cos_sum = missing
  meas tran dp_read find v(detp) at=$&tbefore
  meas tran dm_read find v(detm) at=$&tbefore
  meas tran sin_sum integ dsin from=$&tbegin to=$&tend
  meas tran cos_sum integ dcos from=$&tbegin to=$&tend
  if dp_read >= missing or dm_read >= missing or sin_sum >= missing or cos_sum >= missing
    echo "error: detector outputs or swing not measured"
    quit 1
  end
  let difference[slot] = dp_read - dm_read
  let common[slot] = dm_read
  let swing[slot] = 2*sqrt(sin_sum^2 + cos_sum^2)/(20*period)
  let slot = slot + 1
end

* The trip is bracketed by the difference's own sign change. A decision on a difference within
* the comparator's offset of zero can fall on either strobe, so CMP only has to agree within one.
let crossing = -1
let slot = 1
while slot < strobe_count
  if crossing < 0 and difference[slot - 1] <= 0 and difference[slot] > 0
    let crossing = slot
  end
  let slot = slot + 1
end
if crossing < 1
  echo "error: detector difference does not change sign over the ramp"
  quit 1
end
if abs(crossing - found) > 1
  echo "error: CMP does not trip at the strobes where the detector difference changes sign"
  quit 1
end
let below = crossing - 1
let trip = swing[below] + (swing[crossing] - swing[below])*(-difference[below])/(difference[crossing] - difference[below])
let trip_mv = 1000*trip
let trip_error_pct = (trip_mv - 300)/300*100
echo "trip_mv = $&trip_mv"
echo "trip_error_pct = $&trip_error_pct"

* decision time at the trip strobe, where the overdrive is smallest
let tedge = strobe_first + found*strobe_period - 1n
let cmp_delay = missing
meas tran cmp_delay trig v(strobe) val=$&half rise=1 td=$&tedge targ v(cmp) val=$&half rise=1 td=$&tedge
if cmp_delay <= 0 or cmp_delay >= strobe_period
  echo "error: CMP delay not measured"
  quit 1
end
let cmp_delay_ns = cmp_delay*1e9
let cmp_overdrive_mv = 1000*difference[found]
let input_cm_v = common[found]
echo "cmp_delay_ns = $&cmp_delay_ns"

* replica drop over the strobe period before the trip strobe
let tdrop_from = strobe_first + (found - 1)*strobe_period
let tdrop_to = tdrop_from + strobe_period - 1n
let drop_avg = missing
let replica_drop = v(xdet.repl) - v(xdet.replo)
meas tran drop_avg avg replica_drop from=$&tdrop_from to=$&tdrop_to
if drop_avg >= missing
  echo "error: replica drop not measured"
  quit 1
end
let replica_drop_mv = 1000*drop_avg
echo "replica_drop_mv = $&replica_drop_mv"
echo "cmp_overdrive_mv = $&cmp_overdrive_mv"
echo "input_cm_v = $&input_cm_v"

* supply currents over whole strobe periods
let tfrom = strobe_first
let tto = strobe_first + (strobe_count - 1)*strobe_period
let idda = missing
let iddd = missing
meas tran idda avg i(VDDA) from=$&tfrom to=$&tto
meas tran iddd avg i(VDDD) from=$&tfrom to=$&tto
if idda >= missing or iddd >= missing
  echo "error: supply current not measured"
  quit 1
end
let vdda_current_ua = -1e6*idda
let vddd_current_ua = -1e6*iddd
echo "vdda_current_ua = $&vdda_current_ua"
echo "vddd_current_ua = $&vddd_current_ua"

* load on TP, from the fundamental of the detector's input current
let isense = i(VSENSE)
let tpac = vtp - mean(vtp)
let icos = isense*cosine
let isin = isense*sine
let vcos = tpac*cosine
let vsin = tpac*sine
let tend = strobe_first + found*strobe_period - filter_lag
let tbegin = tend - 20*period
let ic_sum = missing
let is_sum = missing
let vc_sum = missing
let vs_sum = missing
meas tran ic_sum integ icos from=$&tbegin to=$&tend
meas tran is_sum integ isin from=$&tbegin to=$&tend
meas tran vc_sum integ vcos from=$&tbegin to=$&tend
meas tran vs_sum integ vsin from=$&tbegin to=$&tend
if ic_sum >= missing or is_sum >= missing or vc_sum >= missing or vs_sum >= missing
  echo "error: tank load not measured"
  quit 1
end

* with v = vs*sin + vc*cos, a capacitor draws i = omega*C*(vs*cos - vc*sin)
let tank_load_ff = 1e15*(ic_sum*vs_sum - is_sum*vc_sum)/(omega*(vs_sum^2 + vc_sum^2))
echo "tank_load_ff = $&tank_load_ff"
quit 0
.endc

.end
