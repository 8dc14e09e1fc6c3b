* peak_detector: full-wave follower peak detector with a VTGT replica

.subckt peak_detector TP TN VREF VTGT DETP DETM NB VDDA VSS

* input coupling, bottom plate on the tank side
XCCP BP TP cap_cmim w=14u l=14u    ; 300 fF against about 5 fF at the base
XCCN BN TN cap_cmim w=14u l=14u
XPCP TP VSS cparasitic c=2f    ; bottom plate, 196 um2 of Metal5 at 7 aF/um2 plus fringe
XPCN TN VSS cparasitic c=2f

* base bias from VREF
XRBP VREF BP VSS rhigh w=0.5u l=15u b=0    ; 45 k, Rb*Cc 13 ns
XRBN VREF BN VSS rhigh w=0.5u l=15u b=0

* followers and hold
* The hold must fall as fast as the swing does when the search steps down, so it is small and
* bled hard: 160 uA into 0.1 pF slews 1.6 mV/ns and droops only 0.15 mV between crests.
XQP VDDA BP HOLD VSS npn13G2 Nx=2    ; 80 uA each on average
XQN VDDA BN HOLD VSS npn13G2 Nx=2
XCH HOLD VSS cap_cmim w=8u l=8u    ; 0.1 pF
XMB HOLD NB VSS VSS sg13_hv_nmos w=80u l=1u ng=16 as=20p ad=20p ps=100u pd=100u    ; 16 units, 160 uA bleed

* replica at 10 times the followers' density
* Ten rather than the crest loss alone (8.4 at 27 C) also covers the 3% lost in the coupling divider and the follower's RF drive.
XRBR VTGT BR VSS rhigh w=0.5u l=3u b=0    ; Rb/5 at five times a follower's current, same base-current drop
XQR VDDA BR REPL VSS npn13G2 Nx=1
XMR REPL NB VSS VSS sg13_hv_nmos w=200u l=1u ng=40 as=50p ad=50p ps=250u pd=250u    ; 40 units, 400 uA

* output filters
XRFP HOLD DETP VSS rhigh w=0.5u l=15u b=0    ; 45 k with 0.38 pF, 17 ns
XCFP DETP VSS cap_cmim w=16u l=16u    ; swallows the comparator's kickback
XRFM REPL DETM VSS rhigh w=0.5u l=15u b=0
XCFM DETM VSS cap_cmim w=16u l=16u

.ends peak_detector
