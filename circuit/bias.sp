* bias: IREF mirror tree, VCM and VBUF

.subckt bias IREF NB PB VCM VBUF VDDA VSS

* NB reference
XMNR1 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6    ; two units take the 20 uA of IREF
XMNR2 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XRNB IREF NB VSS rppd w=1u l=6u b=0    ; 1.6 k, keeps pin noise off NB with CNB and the mirror gates
XCNB NB VSS cap_cmim w=26u l=26u    ; 1 pF

* PB reference
XMNP1 PB NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6    ; 20 uA into the pMOS diodes
XMNP2 PB NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XMPP1 PB PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6    ; unit diodes, as the core feeds
XMPP2 PB PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XCPB PB VDDA cap_cmim w=26u l=26u    ; 1 pF

* VBUF, a fixed drop below VDDA
* A Vbe multiplier on a pMOS feed left the feed 0.14 V at slow and the buffer tail 0.15 V at fast.
* The buffer collectors hang from VDDA, so we hang its bases from VDDA too. The base-collector
* margin then no longer depends on the supply, and the tail keeps more than 0.25 V at slow.
XRBUF VDDA VBUF VSS rppd w=1u l=15u b=0    ; 4 k, 80 mV at 20 uA plus the buffer base currents
XMBUF1 VBUF NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6    ; 20 uA sink
XMBUF2 VBUF NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XCBUF VBUF VDDA cap_cmim w=36u l=36u    ; 2 pF to VDDA, so VBUF follows supply steps

* VCM divider
XRC1 VDDA VCM VSS rhigh w=0.5u l=31u b=0    ; 2 x 92 k, 8 uA at 1.4 V
XRC2 VCM VSS VSS rhigh w=0.5u l=31u b=0
XCC1 VCM VSS cap_cmim w=36u l=36u    ; split to both rails, so VCM starts at VDDA/2
XCC2 VCM VDDA cap_cmim w=36u l=36u

.ends bias
