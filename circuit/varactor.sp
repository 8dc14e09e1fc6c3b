* varactor: AC-coupled accumulation-mode MOS varactor bank
.subckt varactor TP TN VTUNE VCM VSS

* coupling, large against the bank so that most of its tuning reaches the tank
XCCP TP GP cap_cmim w=55u l=55u
XCCN TN GN cap_cmim w=55u l=55u

* gate bias at VCM, high ohmic so that the tank sees no loss
XRGP GP VCM VSS rhigh w=0.5u l=10u b=0
XRGN GN VCM VSS rhigh w=0.5u l=10u b=0

* well on VTUNE; short l for Q
XV1 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV2 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV3 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV4 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV5 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV6 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
XV7 GP VTUNE GN VSS sg13_hv_svaricap l=0.3u w=9.74u Nx=10
.ends varactor
