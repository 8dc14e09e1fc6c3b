* two_pole_loop: a negative feedback loop of known gain, broken at B for the Tian probes
* Forward path: B into 10 k, 1 mS into 100 k || 15.9 pF (pole at 100 kHz), a unit buffer into
* 1 k and C2 (second pole set by the test), inverted, out of 100 ohm at A.

RIN b 0 10k
G1 0 m b 0 1m
RM m 0 100k
CM m 0 15.9155p
E2 n2 0 m 0 1
R2 n2 n 1k
C2 n 0 {c2}
E3 s 0 n 0 -1
ROUT s a 100

VPROBE b a dc 0 ac 1
IPROBE 0 b dc 0 ac 0

.control
ac dec 50 1k 1g
wrdata voltage_run.txt v(a) v(b) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 1g
wrdata current_run.txt v(a) v(b) i(vprobe)
quit 0
.endc
.end
