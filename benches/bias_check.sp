* bias_check: bias tree from power-up with its loads

* supply and reference
VDDA vdda 0 pwl(0 0 100n {vdd})
VBIAS vdda vdda_bias 0
IREF vdda iref 20u
RIREF vdda iref 1meg
CIREF iref 0 1p

XBIAS iref nb pb vcm vbuf vdda_bias 0 bias

* NB loads, buffer tail and detector bleeds
XMTAIL tail nb 0 0 sg13_hv_nmos w=1000u l=1u ng=200 as=2.6e-10 ad=2.5e-10 ps=122e-6 pd=100e-6
VTAIL tail 0 0.3
XMBLEED bleed nb 0 0 sg13_hv_nmos w=50u l=1u ng=10 as=1.5e-11 ad=1.25e-11 ps=14e-6 pd=10e-6
VBLEED bleed 0 0.3

* PB loads, core feeds
XMFEED feed pb vdda vdda sg13_hv_pmos w=130u l=1u ng=26 as=3.5e-11 ad=3.25e-11 ps=30e-6 pd=26e-6
VFEED feed 0 {vdd-0.4}

* VBUF and VCM loads
RBUFA vbuf bufa 10k
RBUFB vbuf bufb 10k
IBUFA bufa 0 1.7u
IBUFB bufb 0 1.7u
RVCM vcm 0 100meg

* unit probes, drains at mid supply
XMNU nu nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
VNU nu 0 {vdd/2}
XMPU pu pb vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
VPU pu 0 {vdd/2}

.control
set noaskquit
option method=gear reltol=1e-4
save v(nb) v(pb) v(vcm) v(vbuf) v(vdda) i(vbias) i(vnu) i(vpu)
tran 0.5n 1u

meas tran nb_unit avg i(vnu) from=900n to=1u
meas tran pb_unit avg i(vpu) from=900n to=1u
meas tran vcm_end avg v(vcm) from=900n to=1u
meas tran vbuf_end avg v(vbuf) from=900n to=1u
meas tran bias_end avg i(vbias) from=900n to=1u
meas tran vnb_end avg v(nb) from=900n to=1u
meas tran vpb_end avg v(pb) from=900n to=1u
let nb_band = 0.99*vnb_end
let pb_band = vpb_end + 0.01*({vdd} - vpb_end)
let vbuf_band = 0.99*vbuf_end
meas tran nb_up when v(nb)=nb_band cross=last
meas tran pb_up when v(pb)=pb_band cross=last
meas tran vbuf_up when v(vbuf)=vbuf_band cross=last

let figures = 0
if nb_unit eq 0 or pb_unit eq 0 or vcm_end eq 0 or vbuf_end eq 0 or bias_end eq 0
  echo "ERROR: bias_check measure failed"
  quit 1
end
if nb_up eq 0 or pb_up eq 0 or vbuf_up eq 0
  echo "ERROR: bias_check start-up measure failed"
  quit 1
end

let nb_unit_ua = nb_unit*1e6
let pb_unit_ua = -pb_unit*1e6
let vcm_v = vcm_end
let vbuf_v = vbuf_end
let bias_ua = bias_end*1e6
let settle_ns = nb_up
if pb_up gt settle_ns
  let settle_ns = pb_up
end
if vbuf_up gt settle_ns
  let settle_ns = vbuf_up
end
let settle_ns = settle_ns*1e9
echo "nb_unit_ua = $&nb_unit_ua"
echo "pb_unit_ua = $&pb_unit_ua"
echo "vcm_v = $&vcm_v"
echo "vbuf_v = $&vbuf_v"
echo "bias_ua = $&bias_ua"
echo "settle_ns = $&settle_ns"
quit 0
.endc
