* detector_trip: peak detector and StrongARM, tank swing ramped through the trip point

.param fosc=5.5g
.param amp_start=0.282 amp_stop=0.318
.param ramp_start=170n ramp_time=3.6u
.param strobe_first=180n strobe_period=180n strobe_count=20
.param filter_lag=21n
.param tstop={strobe_first + strobe_count*strobe_period}
.csparam amp_start={amp_start}
.csparam amp_slope={(amp_stop - amp_start)/ramp_time}
.csparam ramp_start={ramp_start}
.csparam strobe_first={strobe_first}
.csparam strobe_period={strobe_period}
.csparam strobe_count={strobe_count}
.csparam filter_lag={filter_lag}
.csparam vddd_level={vddd}
.csparam tstop={tstop}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 1 k
VREFS vref_src 0 0.85
RREF vref_src vref 1k
VTGTS vtgt_src 0 1.15
RTGT vtgt_src vtgt 1k

* NB from a 10 uA unit diode
IBN vdda nb 10u
XMNB nb nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* tank swing through the tank's 200 ohm
BTP tp_src 0 V = {vdd - 0.06} + ({amp_start} + {(amp_stop - amp_start)/ramp_time}*min(max(time - {ramp_start}, 0), {ramp_time}))*sin(6.283185307*{fosc}*time)
BTN tn_src 0 V = {vdd - 0.06} - ({amp_start} + {(amp_stop - amp_start)/ramp_time}*min(max(time - {ramp_start}, 0), {ramp_time}))*sin(6.283185307*{fosc}*time)
RTP tp_src tp 200
RTN tn_src tn 200

* strobe as the search drives it
VSTB strobe_src 0 PULSE(0 {vddd} {strobe_first} 150p 150p 20n {strobe_period})
RSTB strobe_src strobe 500

* blocks under test
XDET tp tn vref vtgt detp detm nb vdda 0 peak_detector
XCMP detp detm strobe cmp vdda vddd 0 strongarm

* wire loads
XWTP tp 0 cparasitic c=5f
XWTN tn 0 cparasitic c=5f
XWDP detp 0 cparasitic c=10f
XWDM detm 0 cparasitic c=10f
XWCMP cmp 0 cparasitic c=5f

* CMP load, one logic cell input
XMLN load_out cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMLP load_out cmp vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

.options method=gear reltol=1e-4

.control
save v(cmp) v(strobe) v(detp) v(detm) i(VDDA) i(VDDD)
tran 5p $&tstop 0 5p

* first strobe that reads 1
let index = 0
let found = -1
let zeros = 0
while index < strobe_count
  let tread = strobe_first + index*strobe_period + 10n
  meas tran cmp_read find v(cmp) at=$&tread
  if cmp_read > vddd_level/2
    if found < 0
      let found = index
    end
  else
    if found < 0
      let zeros = zeros + 1
    end
  end
  let index = index + 1
end

if found < 1
  echo "error: CMP never read 0 then 1 over the ramp"
  quit 1
end

* swing at the decision, less the filter lag
let tdecide = strobe_first + found*strobe_period - filter_lag
let tramp = tdecide - ramp_start
if tramp < 0
  let tramp = 0
end
let trip_mv = 1000*(amp_start + amp_slope*tramp)
let trip_error_pct = (trip_mv - 300)/300*100
echo "trip_mv = $&trip_mv"
echo "trip_error_pct = $&trip_error_pct"

* CMP delay at the trip strobe
let tedge = strobe_first + found*strobe_period
meas tran cmp_delay trig v(strobe) val=$&vddd_level/2 rise=1 td=$&tedge targ v(cmp) val=$&vddd_level/2 rise=1 td=$&tedge
if cmp_delay > 0
  let cmp_delay_ns = cmp_delay*1e9
  echo "cmp_delay_ns = $&cmp_delay_ns"
else
  echo "error: CMP delay not measured"
  quit 1
end

* supply currents
meas tran idda avg i(VDDA) from=$&strobe_first to=$&tstop
meas tran iddd avg i(VDDD) from=$&strobe_first to=$&tstop
let vdda_ua = -1e6*idda
let vddd_ua = -1e6*iddd
echo "vdda_current_ua = $&vdda_ua"
echo "vddd_current_ua = $&vddd_ua"
.endc

.end
