* ccnf_vco: the macro's top level
.subckt ccnf_vco VDDA VDDD VSS VTUNE IREF VREF VTGT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DETEN
+ BAND2 BAND1 BAND0 CMP OUTP OUTN

* core, loops closed at F
XCORE TP TN CT EP EN LSP LSP LSN LSN PB VDDA VSS vco_core
XDAC EP EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VSS tail_dac
XL TP TN CT tank_inductor
XVAR TP TN VTUNE VCM VSS varactor
XBANK TP TN BAND2 BAND1 BAND0 VDDA VDDD VSS band_bank

* amplitude detection
XDET TP TN VREF VTGT DETP DETM NB DETEN VDDA VDDD VSS peak_detector

* output and bias
XBUF TP TN VBUF NB OUTP OUTN VSS out_buffer
XBIAS IREF NB PB VCM VBUF VDDA VSS bias

* comparator, the last block: the benches that never strobe it hold it in reset as its gate load
* (benches/held_top.py), and with it last every other block draws the same mismatch sample there
XCMP DETP DETM STROBE DETEN CMP VDDA VDDD VSS strongarm

* wire loads, estimated from the floorplan
XWTP TP VSS cparasitic c=25f             ; tank bus to the inductor ports, detector and buffer taps
XWTN TN VSS cparasitic c=25f
XWCT CT VSS cparasitic c=10f
XWEP EP VSS cparasitic c=15f             ; emitter to the DAC legs
XWEN EN VSS cparasitic c=15f
XWDETP DETP VSS cparasitic c=5f
XWDETM DETM VSS cparasitic c=5f
XWNB NB VSS cparasitic c=20f             ; mirror gates across the macro
XWPB PB VSS cparasitic c=20f             ; bias block to the core's base and level-shift feeds, its only loads
XWVCM VCM VSS cparasitic c=5f
XWVBUF VBUF VSS cparasitic c=5f
XWC5 CODE5 VSS cparasitic c=10f          ; code bus from the logic edge
XWC4 CODE4 VSS cparasitic c=10f
XWC3 CODE3 VSS cparasitic c=10f
XWC2 CODE2 VSS cparasitic c=10f
XWC1 CODE1 VSS cparasitic c=10f
XWC0 CODE0 VSS cparasitic c=10f
XWSTB STROBE VSS cparasitic c=10f
XWDETEN DETEN VSS cparasitic c=10f
XWB2 BAND2 VSS cparasitic c=10f
XWB1 BAND1 VSS cparasitic c=10f
XWB0 BAND0 VSS cparasitic c=10f
XWCMP CMP VSS cparasitic c=10f
XWOP OUTP VSS cparasitic c=30f           ; to the pads
XWON OUTN VSS cparasitic c=30f
.ends ccnf_vco
