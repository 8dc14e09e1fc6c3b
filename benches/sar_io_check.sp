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

xlogic CLK RST_N CMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DONE MISS DETEN VDDD 0 sar_io

* loads
* The DAC switch gates load the CODE pins, with both emitter nodes held at their 0.15 V set point.
xdac emitter_p emitter_n CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 0 tail_dac
vemitter_p emitter_p 0 0.15
vemitter_n emitter_n 0 0.15
cstrobe STROBE 0 20f
cdone DONE 0 10f
cmiss MISS 0 10f
cdeten DETEN 0 20f

.control
save v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(STROBE) v(DONE) v(MISS) v(DETEN)
+ v(VDDD)
tran 100p 1.8u

let last = length(time) - 1
if time[last] < 1.799e-6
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
foreach pin CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE MISS DETEN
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

* DETEN low in reset, high before the first STROBE, low from the edge that raises DONE
let half = 0.5 * supply
let release_time = 95.2n
let deten_reset = -1
meas tran deten_reset max v(DETEN) from=10n to=95n
if deten_reset < 0 | deten_reset > 0.2 * supply
  echo "error: DETEN is not low in reset"
  quit 1
end
benches/measure/rise_time DETEN $&half
let deten_rise = rise_at
benches/measure/rise_time STROBE $&half
let strobe_rise = rise_at
benches/measure/rise_time DONE $&half
let done_rise = rise_at
let deten_fall = -1
meas tran deten_fall when v(DETEN)=$&half fall=1
if deten_fall < 0
  echo "error: DETEN never fell"
  quit 1
end
if deten_rise < release_time | deten_rise > strobe_rise
  echo "error: DETEN rose outside the start-up delay"
  quit 1
end
if abs(deten_fall - done_rise) > 1n
  echo "error: DETEN did not fall on the edge that raised DONE"
  quit 1
end
let deten_after = -1
let after_start = deten_fall + 5n
meas tran deten_after max v(DETEN) from=$&after_start to=1.8u
if deten_after < 0 | deten_after > 0.2 * supply
  echo "error: DETEN rose again after DONE"
  quit 1
end
let deten_bit = 0
if v(DETEN)[last] / supply > 0.5
  let deten_bit = 1
end

* edge times from the release of RST_N
let rise_ns = (deten_rise - release_time) / 1n
let fall_ns = (deten_fall - release_time) / 1n
let done_ns = (done_rise - release_time) / 1n

echo "code = $&code_value"
echo "done = $&done_bit"
echo "miss = $&miss_bit"
echo "deten = $&deten_bit"
echo "deten_rise_ns = $&rise_ns"
echo "deten_fall_ns = $&fall_ns"
echo "done_rise_ns = $&done_ns"
quit 0
.endc

.end
