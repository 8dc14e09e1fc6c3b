* peak_detector: full-wave follower peak detector with an offset VTGT replica, off while DETEN is low

.subckt peak_detector TP TN VREF VTGT DETP DETM NB DETEN VDDA VDDD VSS

* enable complement on VDDD
XMEN ENB DETEN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEP ENB DETEN VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* local bias, switched
* NB only ever sees the gate of XMNI, and the switch sits in its drain as a cascode, so the
* gating neither loads NB nor steps it.
XMNI NI NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; one unit, 10 uA, to keep the kick on NB small
XMNS PG DETEN NI VSS sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMPD PG PG VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMPO NG PG VDDA VDDA sg13_hv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=41.4u pd=41.4u    ; 40 uA, charges NG's 300 um2 of gate in about 20 ns
XMND NG NG VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=41.4u pd=41.4u    ; four units

* off state, PG to VDDA and NG to VSS
* XMPU's gate only reaches VDDD, 0.2 V below its source, so it is long and narrow to keep its leak
* into PG far below the 10 uA there.
XMPU PG DETEN VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNO NG ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input coupling, bottom plate on the tank side
XCCP BP TP cap_cmim w=14u l=14u    ; 300 fF against about 5 fF at the base
XCCN BN TN cap_cmim w=14u l=14u
XPCP TP VSS cparasitic c=2f    ; bottom plate, 196 um2 of Metal5 at 7 aF/um2 plus fringe
XPCN TN VSS cparasitic c=2f

* base bias from VREF
XRBP VREF BP VSS rhigh w=0.5u l=15u b=0    ; 45 k, Rb*Cc 13 ns
XRBN VREF BN VSS rhigh w=0.5u l=15u b=0

* followers and hold
XQP VDDA BP HOLD VSS npn13G2 Nx=2    ; 80 uA each on average
XQN VDDA BN HOLD VSS npn13G2 Nx=2
XCH HOLD VSS cap_cmim w=8u l=8u    ; 0.1 pF, slews 1.6 V/ns
XMB HOLD NG VSS VSS sg13_hv_nmos w=80u l=1u ng=16 as=20p ad=20p ps=100u pd=100u    ; 16 units, 160 uA bleed

* replica at 3.3 times the followers' density, offset below
* With the replica at ten times (Nx = 1) the trip moved by 4.8 points from -20 C to 85 C at fast.
* At Nx = 3 the Vt terms of follower and replica cancel to within a 2.8 mV span, and a
* fixed drop carries the rest of the crest loss and the trip offset.
XRBR VTGT BR VSS rhigh w=0.5u l=3u b=0    ; Rb/5 at five times a follower's current, same base-current drop
XQR VDDA BR REPL VSS npn13G2 Nx=3
XMR REPLO NG VSS VSS sg13_hv_nmos w=200u l=1u ng=40 as=50p ad=50p ps=250u pd=250u    ; 40 units, 400 uA nominal, 345 uA at tt

* trip offset
* The collector's even harmonics depress its crest against half the peak-to-peak, so the
* replica level is lowered by the sink current in rppd. The drop follows the rppd corner and
* barely moves with temperature, where a replica ratio would grow as Vt.
XROF REPL REPLO VSS rppd w=4u l=2.3u b=0    ; 167 ohm, 58 mV at tt

* output filters
XRFP HOLD DETP VSS rhigh w=0.5u l=7.5u b=0    ; 22 k with 0.38 pF, 10 ns at tt
XCFP DETP VSS cap_cmim w=16u l=16u    ; swallows the comparator's kickback
XRFM REPLO DETM VSS rhigh w=0.5u l=7.5u b=0
XCFM DETM VSS cap_cmim w=16u l=16u

.ends peak_detector
