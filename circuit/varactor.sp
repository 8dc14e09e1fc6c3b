* varactor: AC-coupled accumulation-mode MOS varactor bank
.subckt varactor TP TN VTUNE VCM VSS

* coupling, large against the bank so that most of its tuning reaches the tank
XCCP TP GP cap_cmim w=55u l=55u
XCCN TN GN cap_cmim w=55u l=55u

* gate bias at VCM, high ohmic so that the tank sees no loss
XRGP GP VCM VSS rhigh w=0.5u l=10u b=0
XRGN GN VCM VSS rhigh w=0.5u l=10u b=0

* well on VTUNE; short l for Q
* 21 fingers in all: the top band's span over the VTUNE range stays near 250 MHz/V at tt, and the
* default band still reaches 20 MHz beyond each end of the band rows
XV1 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=7
XV2 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=7
XV3 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=7
.ends varactor
