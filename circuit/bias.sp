* bias: IREF mirror tree, VCM and VBUF

.subckt bias IREF NB PB VCM VBUF VDDA VSS

* NB reference
XMNR1 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6   ; two units take the 20 uA of IREF
XMNR2 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XRNB IREF NB VSS rppd w=1u l=6u b=0                                                            ; about 1.6 kohm, keeps pin noise off NB
XCNB NB VSS cap_cmim w=26u l=26u                                                               ; 1 pF, the buffer tail gate adds about 5 pF

* PB reference
XMNP1 PB NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6        ; 20 uA, sets how fast PB settles
XMNP2 PB NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XMPP1 PB PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6      ; unit diodes, matched to the core feeds
XMPP2 PB PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XCPB PB VDDA cap_cmim w=26u l=26u                                                              ; 1 pF

* VBUF, Vbe multiplier
XMPB1 VBUF PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6    ; 20 uA feed
XMPB2 VBUF PB VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=2e-12 ad=2e-12 ps=10.8e-6 pd=10.8e-6
XQB VBUF QB VSS VSS npn13G2 Nx=1                                                               ; tracks the buffer Vbe
XRB1 VBUF QB VSS rhigh w=0.5u l=22u b=0                                                        ; top of the 1.47 ratio
XRB2 QB VSS VSS rhigh w=0.5u l=46u b=0                                                         ; about 5 uA through the divider
XCBUF VBUF VSS cap_cmim w=36u l=36u                                                            ; 2 pF

* VCM divider
XRC1 VDDA VCM VSS rhigh w=0.5u l=31u b=0                                                       ; 2 x 100 kohm, 7 uA at 1.4 V
XRC2 VCM VSS VSS rhigh w=0.5u l=31u b=0
XCC1 VCM VSS cap_cmim w=36u l=36u                                                              ; split to both rails so that VCM starts at VDDA/2
XCC2 VCM VDDA cap_cmim w=36u l=36u

.ends bias
