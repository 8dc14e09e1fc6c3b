* out_buffer: open-collector npn pair, AC-coupled to the tank

.subckt out_buffer TP TN VBUF NB OUTP OUTN VSS

* input coupling, bottom plate on the tank side
XCCP BP TP cap_cmim w=5.6u l=5.6u    ; 48 fF against about 10 fF at the base, so the tank sees 8 fF and the base keeps 80% of the swing
XCCN BN TN cap_cmim w=5.6u l=5.6u

* base bias
XRBP VBUF BP VSS rhigh w=0.5u l=3.3u b=0    ; 10 k, seen as 10 to 17 k from the tank, base-current drop under 30 mV
XRBN VBUF BN VSS rhigh w=0.5u l=3.3u b=0
XWBP BP VSS cparasitic c=2f
XWBN BN VSS cparasitic c=2f

* switching pair
XQP OUTP BP TAIL VSS npn13G2 Nx=1    ; smallest emitter, fT peaks near the 2 mA of a full switch
XQN OUTN BN TAIL VSS npn13G2 Nx=1

* tail
XRG NB GT VSS rppd w=1u l=8u b=0    ; 2 k, keeps the tail's 2f ripple through Cgd off NB
XMT TAIL GT VSS VSS sg13_hv_nmos w=1000u l=1u ng=200 as=2.5e-10 ad=2.5e-10 ps=110e-6 pd=100e-6    ; 200 units, 2 mA

.ends out_buffer
