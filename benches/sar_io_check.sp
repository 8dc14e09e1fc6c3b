sar_io check: search against a comparator that trips at code 37

.include sar_io.sp

* supply and stimulus
vsupply VDDD 0 {vddd}
vclock clock_source 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclock clock_source CLK 50
* release between clock edges
vreset reset_source 0 pwl(0 0 95n 0 95.2n {vddd})
rreset reset_source RST_N 1k

* comparator stand-in
* Each CODE pin is read with a smooth threshold at mid-supply, and CMP rises once the decoded
* code reaches 37. The tanh keeps the source smooth for the solver.
bcomparator comparator_source 0 v = {vddd} * 0.5 * (1 + tanh(4 * (
+ 32 * 0.5 * (1 + tanh(40 * (v(CODE5) / {vddd} - 0.5))) +
+ 16 * 0.5 * (1 + tanh(40 * (v(CODE4) / {vddd} - 0.5))) +
+  8 * 0.5 * (1 + tanh(40 * (v(CODE3) / {vddd} - 0.5))) +
+  4 * 0.5 * (1 + tanh(40 * (v(CODE2) / {vddd} - 0.5))) +
+  2 * 0.5 * (1 + tanh(40 * (v(CODE1) / {vddd} - 0.5))) +
+  1 * 0.5 * (1 + tanh(40 * (v(CODE0) / {vddd} - 0.5))) - 36.5)))
rcomparator comparator_source CMP 1k

xlogic CLK RST_N CMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DONE MISS VDDD 0 sar_io

* loads
* The DAC switch gates load the CODE pins, with both emitter nodes held at their 0.15 V set point.
xdac emitter_p emitter_n CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 tail_dac
vemitter_p emitter_p 0 0.15
vemitter_n emitter_n 0 0.15
cstrobe STROBE 0 20f
cdone DONE 0 10f
cmiss MISS 0 10f

.control
save v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(STROBE) v(DONE) v(MISS) v(VDDD)
tran 100p 1.35u

let last = length(time) - 1
if time[last] < 1.349e-6
  echo "error: transient stopped early"
  quit 1
end
let supply = v(VDDD)[last]

* A missing .vvp only warns in d_cosim and leaves every output low, so a search that never
* strobed stops the run.
if vecmax(v(STROBE)) < 0.5 * supply
  echo "error: STROBE never rose, the search logic did not run"
  quit 1
end

* final logic levels, each well clear of mid-supply
foreach pin CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE MISS
  let level = v($pin)[last] / supply
  if level > 0.2
    if level < 0.8
      echo "error: $pin ends at mid-supply"
      quit 1
    end
  end
end

let code_value = 0
let weight = 1
foreach pin CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
  if v($pin)[last] / supply > 0.5
    let code_value = code_value + weight
  end
  let weight = 2 * weight
end
let done_bit = 0
if v(DONE)[last] / supply > 0.5
  let done_bit = 1
end
let miss_bit = 0
if v(MISS)[last] / supply > 0.5
  let miss_bit = 1
end

echo "code = $&code_value"
echo "done = $&done_bit"
echo "miss = $&miss_bit"
quit 0
.endc

.end
