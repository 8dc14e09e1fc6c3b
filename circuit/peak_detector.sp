* peak_detector: full-wave follower peak detector with a VTGT replica

.subckt peak_detector TP TN VREF VTGT DETP DETM NB VDDA VSS

* input coupling, bottom plate on the tank side
XCCP BP TP cap_cmim w=14u l=14u    ; 300 fF against about 5 fF at the base
XCCN BN TN cap_cmim w=14u l=14u
XPCP TP VSS cparasitic c=2f    ; bottom plate, 196 um2 of Metal5 at 7 aF/um2 plus fringe
XPCN TN VSS cparasitic c=2f

* base bias from VREF
XRBP VREF BP VSS rhigh w=0.5u l=15u b=0    ; 45 k, Rb*Cc 13 ns, under 1 mV base-current drop
XRBN VREF BN VSS rhigh w=0.5u l=15u b=0

* followers and hold
XQP VDDA BP HOLD VSS npn13G2 Nx=1    ; smallest emitter keeps the base load near 5 fF
XQN VDDA BN HOLD VSS npn13G2 Nx=1
XCH HOLD VSS cap_cmim w=18u l=18u    ; 0.5 pF, 2 mV ripple at 2f
XMB HOLD NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; 10 uA bleed, 5 uA per follower

* replica at 10 times the followers' density
* Ten rather than the crest loss alone (8.4 at 27 C) also covers the 3% lost in the coupling divider and the follower's RF drive.
XRBR VTGT BR VSS rhigh w=0.5u l=1.5u b=0    ; Rb/10, same base-current drop at 10 times the current
XQR VDDA BR REPL VSS npn13G2 Nx=1
XMR1 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; five units, 50 uA
XMR2 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMR3 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMR4 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMR5 REPL NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* output filters
XRFP HOLD DETP VSS rhigh w=0.5u l=15u b=0    ; 45 k with 0.38 pF, 17 ns
XCFP DETP VSS cap_cmim w=16u l=16u    ; swallows the comparator's kickback
XRFM REPL DETM VSS rhigh w=0.5u l=15u b=0
XCFM DETM VSS cap_cmim w=16u l=16u

.ends peak_detector
