* bias_check: bias block operating point with its loads

* supply and reference
VDDA vdda 0 {vdd}
VBIAS vdda vdda_bias 0
IREF vdda iref 20u
RIREF vdda iref 1meg

XBIAS iref nb pb vcm vbuf vdda_bias 0 bias

* output buffer on VBUF and NB, tank nodes at their DC level
XBUF tp tn vbuf nb outp outn 0 out_buffer
RTP tank tp 50
RTN tank tn 50
VTANK tank 0 {vdd - 0.06}
RLP vdda outp 50
RLN vdda outn 50

* other NB loads, detector bleed and replica
XMBLEED bleed nb 0 0 sg13_hv_nmos w=25u l=1u ng=5 as=8e-12 ad=7e-12 ps=34e-6 pd=28e-6
VBLEED bleed 0 0.3

* PB loads, core feeds
XMFEED feed pb vdda vdda sg13_hv_pmos w=110u l=1u ng=22 as=3e-11 ad=2.75e-11 ps=30e-6 pd=26e-6
VFEED feed 0 {vdd - 0.4}

* VCM load, varactor gates
RVCM vcm 0 100meg

* unit probes, drains at mid supply
XMNU nu nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
VNU nu 0 {vdd/2}
XMPU pu pb vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
VPU pu 0 {vdd/2}

.control
let vbuf_v = -1
let vcm_v = -1
let nb_v = -1
let pb_v = -1
let nb_unit_ua = -1
let pb_unit_ua = -1
let vdda_ua = -1
op

* the sources' currents are positive into their plus terminal
let vbuf_v = v(vbuf)
let vcm_v = v(vcm)
let nb_v = v(nb)
let pb_v = v(pb)
let nb_unit_ua = -1e6*i(vnu)
let pb_unit_ua = 1e6*i(vpu)
let vdda_ua = 1e6*i(vbias)
if vbuf_v <= 0 or vcm_v <= 0 or nb_v <= 0 or pb_v <= 0 or nb_unit_ua <= 0 or pb_unit_ua <= 0 or vdda_ua <= 0
  echo "ERROR: bias_check operating point missing or out of range"
  quit 1
end

echo "vbuf_v = $&vbuf_v"
echo "vcm_v = $&vcm_v"
echo "nb_v = $&nb_v"
echo "pb_v = $&pb_v"
echo "nb_unit_ua = $&nb_unit_ua"
echo "pb_unit_ua = $&pb_unit_ua"
echo "vdda_ua = $&vdda_ua"
quit 0
.endc

.end
