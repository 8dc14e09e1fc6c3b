* ccnf_loop: CCNF loop gain by Tian's method at the operating point (codes 16, 32, 48) and while oscillating

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
.csparam vddd_level={vddd}
IREF vdda iref 20u

* tail code through the logic's output resistance
VC5 c5s 0 0
VC4 c4s 0 dc 0 pwl(0 0 550n 0 550.1n {vddd})
VC3 c3s 0 0
VC2 c2s 0 0
VC1 c1s 0 0
VC0 c0s 0 0
RC5 c5s c5 1k
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k

* core with its tank, varactor, band bank, DAC and bias; tuning at mid-range
VTUNE vtune 0 {vdd/2}
XBIAS iref nb pb vcm vbuf vdda 0 bias
XCORE tp tn ctc ep en lsp lfp lsn lfn pb vdda 0 vco_core
XDAC ep en c5 c4 c3 c2 c1 c0 0 tail_dac
XVAR tp tn vtune vcm 0 varactor
XL tp tn ct tank_inductor

* the band bank in the default band, so that the core sees the macro's tank
.param band=1
.include band_pins.sp
XBANK tp tn band2 band1 band0 vdda vddd 0 band_bank

* Q1's collector current of both sides, from the centre tap
VCOLLECT ctc ct 0

* tank loads of the detector and buffer inputs
CLP tp 0 40f
CLN tn 0 40f

* Tian probes at F: the voltage probe runs from LS (the loop's output, Q3) to LF (its input, Q2).
* The side not under test is closed by its own zero source.
VPROBEP mp lsp dc 0 ac 0
IPROBEP 0 lfp dc 0 ac 0
VPROBEN lfn lsn dc 0 ac 0
IPROBEN 0 lfn dc 0 ac 0

* Tones for the oscillating core, side P: voltage from 150 to 300 ns and current from 300 to 450 ns
* at code 32, then again from 800 ns at code 48. The figures are read over the last 100 ns of each
* window. The code step from 32 to 48 at 550 ns falls in a quiet time, so that the settling of Q1's
* collector current is read with no tone, before the step from 510 ns and after it from 770 ns.
.param tone_v=1m tone_i=0.2u
.func tones(t) {sin(2*pi*10e6*t) + sin(2*pi*20e6*t) + sin(2*pi*30e6*t) + sin(2*pi*40e6*t) + sin(2*pi*50e6*t) + sin(2*pi*60e6*t) + sin(2*pi*80e6*t)}
.func vwin(t) {((t > 150n) && (t < 300n)) || ((t > 800n) && (t < 950n))}
.func iwin(t) {((t > 300n) && (t < 450n)) || ((t > 950n) && (t < 1100n))}
BTONEV lfp mp v = tone_v*vwin(time)*tones(time)
BTONEI 0 mi i = tone_i*iwin(time)*tones(time)
VMETERI mi lfp 0

* start-up kick on TP
IKICK 0 tp pulse(0 50u 1n 0.1n 0.1n 0.5n 1)

.control
set noaskquit
set codes = ( 16 32 48 )
save v(lsp) v(lfp) v(lsn) v(lfn) i(vprobep) i(vproben) i(vmeteri) i(vcollect) v(c4) v(tp) v(tn)

foreach code $codes

  * tail code onto the switch gates
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = 0
    if rest >= weight
      let level = vddd_level
      let rest = rest - weight
    end
    alter vc$bit dc = $&level
  end

  * side P
  alter vprobep acmag = 1
  ac dec 40 1k 10g
  wrdata loop_{$code}_p_voltage.txt v(lsp) v(lfp) i(vprobep)
  alter vprobep acmag = 0
  alter iprobep acmag = 1
  ac dec 40 1k 10g
  wrdata loop_{$code}_p_current.txt v(lsp) v(lfp) i(vprobep)
  alter iprobep acmag = 0

  * side N
  alter vproben acmag = 1
  ac dec 40 1k 10g
  wrdata loop_{$code}_n_voltage.txt v(lsn) v(lfn) i(vproben)
  alter vproben acmag = 0
  alter iproben acmag = 1
  ac dec 40 1k 10g
  wrdata loop_{$code}_n_current.txt v(lsn) v(lfn) i(vproben)
  alter iproben acmag = 0
end

* oscillating, with the tones and the code step
tran 5p 1100n 0 5p
wrdata tran_loop.txt v(lsp) v(lfp) i(vprobep) i(vmeteri) i(vcollect) v(c4) v(tp) v(tn)
quit 0
.endc

.end
