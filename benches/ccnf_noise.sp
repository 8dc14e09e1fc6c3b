* ccnf_noise: emitter noise at 10 kHz with the CCNF loops closed and opened, codes 16, 32 and 48

* the blocks around the core, for a configuration that lists the core alone
.include circuit/bias.sp
.include circuit/tail_dac.sp
.include circuit/varactor.sp
.include circuit/tank_inductor.sp

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
.csparam vddd_level={vddd}
IREF vdda iref 20u

* noise input reference only; it drives nothing
VNOISE nref 0 dc 0 ac 1
RNOISE nref 0 1k

* tail code through the logic's output resistance
VC5 c5s 0 0
VC4 c4s 0 0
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

* core with its tank, varactor, DAC and bias
* VTUNE sits on VSS. The kit's varactor well diode reads NaN noise in ngspice whenever it is
* reverse biased at 85 C, and the tuning voltage has no path to E at 10 kHz.
VTUNE vtune 0 0
XBIAS iref nb pb vcm vbuf vdda 0 bias
XCORE tp tn ct ep en lsp lfp lsn lfn pb vdda 0 vco_core
XDAC ep en c5 c4 c3 c2 c1 c0 0 tail_dac
XVAR tp tn vtune vcm 0 varactor
XL tp tn ct tank_inductor

* tank loads of the detector and buffer inputs
CLP tp 0 40f
CLN tn 0 40f

* loop break: LOPEN carries the DC and opens the loop above a few mHz, COPEN grounds LF for AC.
* Closed, both are swapped for a short and a negligible capacitor by alter.
LOPP lsp lfp 1
LOPN lsn lfn 1
COPP lfp 0 1f
COPN lfn 0 1f

.control
set noaskquit
set codes = ( 16 32 48 )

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

  * closed loop
  alter lopp = 1e-12
  alter lopn = 1e-12
  alter copp = 1e-15
  alter copn = 1e-15
  op
  let ve = v(ep)
  set ve_closed = "$&ve"
  noise v(ep) vnoise dec 5 1k 100k
  setplot previous
  let spot = onoise_spectrum[5]
  set closed_p = "$&spot"
  noise v(en) vnoise dec 5 1k 100k
  setplot previous
  let spot = onoise_spectrum[5]
  set closed_n = "$&spot"

  * loop opened at F
  alter lopp = 1e3
  alter lopn = 1e3
  alter copp = 1
  alter copn = 1
  op
  let shift = abs(v(ep) - $ve_closed)
  if shift > 1e-3
    echo "error: opening the loop moved V(E) by $&shift V at code $code"
    quit 1
  end
  noise v(ep) vnoise dec 5 1k 100k
  setplot previous
  let spot = onoise_spectrum[5]
  let suppression = 20*log10(spot/$closed_p)
  echo "code $code EP: V(E) $ve_closed V, closed $closed_p V/rtHz, open $&spot V/rtHz"
  echo "suppression_db = $&suppression"
  noise v(en) vnoise dec 5 1k 100k
  setplot previous
  let spot = onoise_spectrum[5]
  let suppression = 20*log10(spot/$closed_n)
  echo "code $code EN: closed $closed_n V/rtHz, open $&spot V/rtHz"
  echo "suppression_db = $&suppression"
end
quit 0
.endc

.end
