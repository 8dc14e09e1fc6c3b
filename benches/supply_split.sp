* supply_split: supply current of the calibrated macro by block, at tt's code 22 with VTUNE at mid-range

.include supply_split_top.sp

* We run a kicked transient and not an .op, because the detector's and the buffer's currents and
* the emitter set point of the core move with the swing, and calibrate reads its supply oscillating.
* The last 40 ns are read, as in calibrate, and the 40 ns before them show that the run has settled.
.param t_stop=200n t_window=40n
.csparam t_stop={t_stop}
.csparam t_window={t_window}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references: IREF from a high-impedance source on VDDA, VREF and VTGT through 1 k with decoupling
VIREF vdda iref_supply 0
IREF iref_supply iref 20u
VREFS vref_src 0 0.85
RREF vref_src vref 1k
CREF vref 0 2p
VTGTS vtgt_src 0 1.15
RTGT vtgt_src vtgt 1k
CTGT vtgt 0 2p

* VTUNE at mid-range from the loop filter
VTUNES vtune_src 0 {vdd/2}
RTUNE vtune_src vtune 1k

* code 22 (010110) from the logic's rails, strobe and DETEN held low as after the search
RC5 0 c5 1k
RC4 vddd c4 1k
RC3 0 c3 1k
RC2 vddd c2 1k
RC1 vddd c1 1k
RC0 0 c0 1k
RSTB 0 stb 1k
RDETEN 0 deten 1k

* the default band, or a row's
.param band=1
.include band_pins.sp

XVCO vdda vddd 0 vtune iref vref vtgt c5 c4 c3 c2 c1 c0 stb deten band2 band1 band0 cmp outp outn ccnf_vco_split

* comparator output load, and the 50 ohm pull-ups with pad capacitance
CCMP cmp 0 10f
VPULLP vdda pullp 0
VPULLN vdda pulln 0
ROP pullp outp 50
RON pulln outn 50
COP outp 0 300f
CON outn 0 300f

* kick: 0.3 ns of 1 mA across the tank
IKICK xvco.tn xvco.tp pulse(0 1m 1n 100p 100p 300p 1)

.control
set noaskquit
save v(xvco.tp) v(xvco.tn) v(xvco.ep) v(xvco.en) i(vdda) i(vddd) i(vpullp) i(vpulln) i(viref)
+ i(v.xvco.vxcore_vdda) i(v.xvco.vxcore_ct) i(v.xvco.vxdac_vss) i(v.xvco.vxdet_vdda) i(v.xvco.vxdet_vddd)
+ i(v.xvco.vxcmp_vdda) i(v.xvco.vxcmp_vddd) i(v.xvco.vxbuf_vss) i(v.xvco.vxbias_vdda)
+ i(v.xvco.vxbank_vdda) i(v.xvco.vxbank_vddd)
tran 5p $&t_stop 0 5p

let t_begin = t_stop - t_window
let t_before = t_begin - t_window

* settling: supply and swing over the window ahead of the read
meas tran idda_before avg i(vdda) from=$&t_before to=$&t_begin
meas tran tp_high_before max v(xvco.tp) from=$&t_before to=$&t_begin
meas tran tp_low_before min v(xvco.tp) from=$&t_before to=$&t_begin

* swing and emitter set point
meas tran tp_high max v(xvco.tp) from=$&t_begin to=$&t_stop
meas tran tp_low min v(xvco.tp) from=$&t_begin to=$&t_stop
meas tran tn_high max v(xvco.tn) from=$&t_begin to=$&t_stop
meas tran tn_low min v(xvco.tn) from=$&t_begin to=$&t_stop
meas tran ep_avg avg v(xvco.ep) from=$&t_begin to=$&t_stop
meas tran en_avg avg v(xvco.en) from=$&t_begin to=$&t_stop
let swing_p = 500*(tp_high - tp_low)
let swing_n = 500*(tn_high - tn_low)
let swing_before = 500*(tp_high_before - tp_low_before)
let ve_avg = 0.5*(ep_avg + en_avg)
echo "swing_mv = $&swing_p"
echo "swing_mv = $&swing_n"
echo "ve_avg_v = $&ve_avg"

* supply currents, positive out of each source
meas tran idda avg i(vdda) from=$&t_begin to=$&t_stop
meas tran iddd avg i(vddd) from=$&t_begin to=$&t_stop
let vdda_ma = -1000*idda
let vddd_ua = -1e6*iddd
let supply_ma = vdda_ma + vddd_ua/1000
echo "vdda_ma = $&vdda_ma"
echo "vddd_ua = $&vddd_ua"
echo "supply_ma = $&supply_ma"

* blocks, each sense source positive into its block
meas tran core_pin avg i(v.xvco.vxcore_vdda) from=$&t_begin to=$&t_stop
meas tran core_ct avg i(v.xvco.vxcore_ct) from=$&t_begin to=$&t_stop
meas tran dac_vss avg i(v.xvco.vxdac_vss) from=$&t_begin to=$&t_stop
meas tran det_pin avg i(v.xvco.vxdet_vdda) from=$&t_begin to=$&t_stop
meas tran det_digital avg i(v.xvco.vxdet_vddd) from=$&t_begin to=$&t_stop
meas tran cmp_pin avg i(v.xvco.vxcmp_vdda) from=$&t_begin to=$&t_stop
meas tran cmp_digital avg i(v.xvco.vxcmp_vddd) from=$&t_begin to=$&t_stop
meas tran buf_vss avg i(v.xvco.vxbuf_vss) from=$&t_begin to=$&t_stop
meas tran bias_pin avg i(v.xvco.vxbias_vdda) from=$&t_begin to=$&t_stop
meas tran bank_pin avg i(v.xvco.vxbank_vdda) from=$&t_begin to=$&t_stop
meas tran bank_digital avg i(v.xvco.vxbank_vddd) from=$&t_begin to=$&t_stop
meas tran pull_p avg i(vpullp) from=$&t_begin to=$&t_stop
meas tran pull_n avg i(vpulln) from=$&t_begin to=$&t_stop
meas tran iref_pin avg i(viref) from=$&t_begin to=$&t_stop

* Rct carries the Q1 collectors and leaves the core at CT. The rest of the core's VDDA pin is the
* hv pMOS feeds of B and Q3, which carry Q2, Q3 and the base current of Q1.
let core_ma = -1000*core_ct
let feeds_ma = 1000*(core_pin + core_ct)
let dac_ma = -1000*dac_vss
let detector_ma = 1000*det_pin
let detector_vddd_ua = 1e6*det_digital
let comparator_vdda_ua = 1e6*cmp_pin
let comparator_vddd_ua = 1e6*cmp_digital
let buffer_ma = 1000*(pull_p + pull_n)
let buffer_tail_ma = -1000*buf_vss
let bias_ma = 1000*bias_pin
let reference_ma = 1000*iref_pin
let bank_ua = 1e6*(bank_pin + bank_digital)
echo "core_ma = $&core_ma"
echo "feeds_ma = $&feeds_ma"
echo "dac_ma = $&dac_ma"
echo "detector_ma = $&detector_ma"
echo "detector_vddd_ua = $&detector_vddd_ua"
echo "comparator_vdda_ua = $&comparator_vdda_ua"
echo "comparator_vddd_ua = $&comparator_vddd_ua"
echo "buffer_ma = $&buffer_ma"
echo "buffer_tail_ma = $&buffer_tail_ma"
echo "bias_ma = $&bias_ma"
echo "reference_ma = $&reference_ma"
echo "bank_ua = $&bank_ua"

* The blocks must add up to the supplies. A gap means a branch that no sense source sees.
let analog_ma = core_ma + feeds_ma + detector_ma + buffer_ma + bias_ma + reference_ma
let blocks_ma = analog_ma + (comparator_vdda_ua + comparator_vddd_ua + detector_vddd_ua + bank_ua)/1000
let unassigned_ua = 1000*(supply_ma - blocks_ma)
echo "blocks_ma = $&blocks_ma"
echo "unassigned_ua = $&unassigned_ua"
if abs(unassigned_ua) > 0.1
  echo "error: the blocks miss $&unassigned_ua uA of the supply current"
  quit 1
end

let settle_pct = 100*(idda - idda_before)/idda
let swing_settle_pct = 100*(swing_p - swing_before)/swing_p
echo "settle_pct = $&settle_pct"
echo "swing_settle_pct = $&swing_settle_pct"
if abs(settle_pct) > 0.5 | abs(swing_settle_pct) > 1
  echo "error: the supply or the swing still moves between the last two windows"
  quit 1
end
quit 0
.endc

.end
