* detector_enable: peak detector and StrongARM across DETEN rising and falling, with a strobe while off

.param fosc=5.5g
.param amp_low=0.265 amp_high=0.295
.param enable_on=100n swing_step=300n swing_rise=20n
.param strobe_on={swing_step + 140n} strobe_period=140n
.param enable_off={strobe_on + 25n}
.param tstop={strobe_on + strobe_period + 40n}
.csparam strobe_on={strobe_on}
.csparam swing_step={swing_step}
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

* tank swing through the tank's 200 ohm, below the trip until swing_step and above it after
BTP tp_src 0 V = {vdd - 0.06} + ({amp_low} + {(amp_high - amp_low)/swing_rise}*min(max(time - {swing_step}, 0), {swing_rise}))*sin(6.283185307*{fosc}*time)
BTN tn_src 0 V = {vdd - 0.06} - ({amp_low} + {(amp_high - amp_low)/swing_rise}*min(max(time - {swing_step}, 0), {swing_rise}))*sin(6.283185307*{fosc}*time)
RTP tp_src tp 200
RTN tn_src tn 200
* TP passes the same unread 0 V source as in detector_trip, which keeps both runs on nearly the
* same time steps up to the swing step. The readings near the DETEN edges depend on those steps.
VSENSE tp tp_det 0

* strobe and DETEN from kit buffers, as the search logic drives them
* One strobe comes before DETEN rises, one 25 ns before it falls and one after. None falls between
* DETEN rising and swing_step, whose kickback would hide the time to ready.
VSTB strobe_src strobe_late PULSE(0 {vddd} {enable_on - 80n} 150p 150p 20n 1 1)
VSTR strobe_late 0 PULSE(0 {vddd} {strobe_on} 150p 150p 20n {strobe_period})
RSTB strobe_src strobe_in 1k
XSTB strobe strobe_in vlog 0 sg13g2_buf_2
VEN deten_src 0 PWL(0 0 {enable_on} 0 {enable_on + 150p} {vddd} {enable_off} {vddd} {enable_off + 150p} 0)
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
save v(detp) v(detm) v(cmp) v(strobe) v(deten) v(nb) v(xcmp.clkb) i(VDDA) i(VDDD)
tran 10p $&tstop 0 10p

let half = vddd_level/2

* A failed meas keeps the old value, so each result starts from a sentinel and is checked.
let missing = 1e30

* ready after DETEN rises, both outputs within 1% of their values just before the swing steps up
let tsteady = swing_step - 1n
let ten = missing
let detp_final = missing
let detm_final = missing
meas tran ten when v(deten)=$&half rise=1
meas tran detp_final find v(detp) at=$&tsteady
meas tran detm_final find v(detm) at=$&tsteady
if ten >= missing or detp_final >= missing or detm_final >= missing
  echo "error: DETEN edge or settled outputs not measured"
  quit 1
end
let detp_error = abs(v(detp) - detp_final) - 0.01*detp_final
let detm_error = abs(v(detm) - detm_final) - 0.01*detm_final
let readyp = missing
let readym = missing
meas tran readyp when detp_error=0 cross=LAST from=$&ten to=$&tsteady
meas tran readym when detm_error=0 cross=LAST from=$&ten to=$&tsteady
if readyp >= missing or readym >= missing
  echo "error: time to ready not measured"
  quit 1
end
let ready_ns = 1e9*(max(readyp, readym) - ten)
echo "ready_ns = $&ready_ns"

* CMP must hold a 1 when DETEN falls, or the off check has nothing to pull low
let tread = strobe_on + 19.5n
let index = floor(mean(time lt tread)*length(time))
let cmp_held = v(cmp)[index]
if cmp_held < half
  echo "error: CMP did not read 1 at the strobe before DETEN fell"
  quit 1
end

* DETEN low, first before DETEN rises and again after it falls, each with a strobe
let toff = missing
meas tran toff when v(deten)=$&half fall=1
if toff >= missing
  echo "error: DETEN fall not measured"
  quit 1
end

* NB across both DETEN edges
let nb_step = vector(2)
let edge = 0
while edge < 2
  let tedge_nb = ten
  if edge > 0
    let tedge_nb = toff
  end
  let tnb = tedge_nb - 1n
  let tnb_end = tedge_nb + 50n
  let nb_before = missing
  let nb_high = missing
  let nb_low = missing
  meas tran nb_before find v(nb) at=$&tnb
  meas tran nb_high max v(nb) from=$&tedge_nb to=$&tnb_end
  meas tran nb_low min v(nb) from=$&tedge_nb to=$&tnb_end
  if nb_before >= missing or nb_high >= missing or nb_low >= missing
    echo "error: NB not measured"
    quit 1
  end
  let nb_step[edge] = max(nb_high - nb_before, nb_before - nb_low)
  let edge = edge + 1
end
let nb_step_mv = 1000*max(nb_step[0], nb_step[1])
echo "nb_step_mv = $&nb_step_mv"
let toff_settled = toff + 5n
let tquiet = toff + 60n
* While DETEN is low: before it leaves a tenth of VDDD on its way up, since the output NOR starts to
* release CMP as DETENB falls, and from 5 ns after it falls
let tenth = vddd_level/10
let ten_low = missing
meas tran ten_low when v(deten)=$&tenth rise=1
if ten_low >= missing
  echo "error: DETEN leaving its low level not measured"
  quit 1
end
let cmp_before = missing
let cmp_after = missing
let clkb_before = missing
let clkb_after = missing
meas tran cmp_before max v(cmp) from=0 to=$&ten_low
meas tran cmp_after max v(cmp) from=$&toff_settled to=$&tstop
meas tran clkb_before min v(xcmp.clkb) from=0 to=$&ten_low
meas tran clkb_after min v(xcmp.clkb) from=$&toff_settled to=$&tstop
if cmp_before >= missing or cmp_after >= missing or clkb_before >= missing or clkb_after >= missing
  echo "error: CMP or CLKB with DETEN low not measured"
  quit 1
end
let off_cmp_max_v = max(cmp_before, cmp_after)
let off_clkb_min_v = min(clkb_before, clkb_after)
echo "off_cmp_max_v = $&off_cmp_max_v"
echo "off_clkb_min_v = $&off_clkb_min_v"
let off_strobe_max = missing
meas tran off_strobe_max max v(strobe) from=$&toff_settled to=$&tstop
if off_strobe_max < half
  echo "error: no strobe while DETEN is low"
  quit 1
end
let idda_off = missing
let iddd_off = missing
meas tran idda_off avg i(VDDA) from=$&tquiet to=$&tstop
meas tran iddd_off avg i(VDDD) from=$&tquiet to=$&tstop
if idda_off >= missing or iddd_off >= missing
  echo "error: supply current with DETEN low not measured"
  quit 1
end
let off_vdda_current_ua = -1e6*idda_off
let off_vddd_current_ua = -1e6*iddd_off
let off_current_ua = off_vdda_current_ua + off_vddd_current_ua
echo "off_vdda_current_ua = $&off_vdda_current_ua"
echo "off_vddd_current_ua = $&off_vddd_current_ua"
echo "off_current_ua = $&off_current_ua"
quit 0
.endc

.end
