* model_tank: a differential common-base Colpitts tank of known elements, for the model's tests
* Each side has L, Ct and Rp from its collector node to ground, C1 on to its emitter node, C2
* and RE from the emitter to ground, and the transistor as g0 taken from the emitter into the
* collector. The probes and files are those of the model's small-signal deck.

.param lside=0.6n ct=0.8p rp=600 c1=0.8p c2=2.1p g0=0.05
LP tp 0 {lside}
CTP tp 0 {ct}
RPP tp 0 {rp}
C1P tp ep {c1}
C2P ep 0 {c2}
REP ep 0 {re}
GCP tp 0 0 ep {g0}
GEP ep 0 ep 0 {g0}

LN tn 0 {lside}
CTN tn 0 {ct}
RPN tn 0 {rp}
C1N tn en {c1}
C2N en 0 {c2}
REN en 0 {re}
GCN tn 0 0 en {g0}
GEN en 0 en 0 {g0}

IZ tp tn dc 0 ac 1
IE ep en dc 0 ac 0
VNOISE nref 0 dc 0 ac 1
RNOISE nref 0 1k

.control
ac lin 101 4.5e9 6.5e9
wrdata tank_c.txt v(tp) v(tn) v(ep) v(en)
alter iz acmag = 0
alter ie acmag = 1
ac lin 101 4.5e9 6.5e9
wrdata tank_e.txt v(tp) v(tn) v(ep) v(en)
alter ie acmag = 0
noise v(tp, tn) vnoise lin 101 4.5e9 6.5e9
setplot previous
wrdata tank_rf.txt onoise_spectrum
echo "model deck done"
quit 0
.endc
.end
