* peak_detector: full-wave follower peak detector with a VTGT replica

.subckt peak_detector TP TN VREF VTGT DETP DETM NB VDDA VSS

* input coupling, bottom plate on the tank side
XCCP BP TP cap_cmim w=14u l=14u    ; 300 fF, 1.6% divider against the base's 5 fF
XCCN BN TN cap_cmim w=14u l=14u

* base bias from VREF
XRBP VREF BP VSS rhigh w=0.5u l=15u b=0    ; 50 k, Rb*Cc 15 ns, 0.5 mV base-current drop
XRBN VREF BN VSS rhigh w=0.5u l=15u b=0

* followers and hold
XQP VDDA BP HOLD VSS npn13G2 Nx=1    ; smallest emitter keeps the base load near 4 fF
XQN VDDA BN HOLD VSS npn13G2 Nx=1
XCH HOLD VSS cap_cmim w=18u l=18u    ; 0.5 pF, 2 mV ripple at 2f, 1.3 ns hold constant
XMB HOLD NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; 10 uA bleed, 5 uA per follower

* replica at 8 times the followers' density
XRBR VTGT BR VSS rhigh w=0.5u l=2u b=0    ; Rb/8 for the same base-current drop at 8 times the current
XQR VDDA BR REPL VSS npn13G2 Nx=1
XMR1 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; four units, 40 uA
XMR2 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMR3 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMR4 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* output filters
XRFP HOLD DETP VSS rhigh w=0.5u l=15u b=0    ; 50 k with 0.4 pF, 20 ns
XCFP DETP VSS cap_cmim w=16u l=16u    ; large enough to swallow the comparator's kickback
XRFM REPL DETM VSS rhigh w=0.5u l=15u b=0
XCFM DETM VSS cap_cmim w=16u l=16u

.ends peak_detector
