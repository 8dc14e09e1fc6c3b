# anglequiet: self-calibrating 5.4 GHz CCNF LC VCO on IHP SG13G2

This is a hard macro for the 5 GHz Wi-Fi radio of a wearable health monitor. It contains a
differential common-base Colpitts pair on npn13G2 whose transistors each sit in a current-current
negative feedback (CCNF) loop. The loop senses each transistor's emitter current at low frequency
and returns it to the base, so the transistors' flicker noise is suppressed before it can modulate
the bias and upconvert. A 6-bit tail DAC sets the core current, and at start-up a
successive-approximation search in SystemVerilog picks the smallest code whose swing reaches
300 mV peak on each side, judged by a peak detector and a StrongARM comparator. An open-collector
pair drives the output. The inductor is a lumped model with a Q of 10 and stays outside the drawn
core. A bank of three switched MIM bits across the tank gives eight coarse bands. Every circuit is
hand-written SPICE on the kit's devices, and every figure below comes from ngspice on transistors
unless it says otherwise.

```
                 VDDA ── Rct 52 Ω ── CT
                                     │
 VTUNE ─► varactor (AC-coupled) ═════╪═════ tank_inductor (1.341 nH, Q 10)
 BAND[2:0] ─► band_bank (3 bits) ════╪═════
                           TP ═══════╧═══════ TN
                            │                  │
          vco_core: Q1 common base, C1/C2, CB, CCNF loop (Q2, Q3, Rq/Cq) per side
                            │ E              E │
                      tail_dac (6-bit rppd legs, hv switches) ◄── CODE[5:0]
                                                                      ▲
 TP/TN ─► peak_detector ─► strongarm ─► CMP ─► sar_cal (50 MHz) ──────┘
          VREF, VTGT  ▲           ▲ STROBE ◄───────────┤
                      └───────────┴─ DETEN ◄───────────┘  (high until DONE)
 TP/TN ─► out_buffer ─► OUTP/OUTN (open collector, 50 Ω to VDDA)
 IREF  ─► bias ─► NB, PB mirrors, VCM, VBUF
```

## Blocks

| block | file | contents |
|---|---|---|
| ccnf_vco | circuit/ccnf_vco.sp | top level with the wire loads, loops closed at F |
| vco_core | circuit/vco_core.sp | Q1 (Nx 8), C1 0.8 pF, C2 2.1 pF, CB, hv pMOS base feed, Q2 with R2, Q3 with Rq/Cq, CF, Rct 52 Ω; drawn in layout/vco_core.py |
| tail_dac | circuit/tail_dac.sp | base leg (about 1 mA) and six binary rppd legs a side (unit 2.9 kΩ), hv nMOS switches at their feet |
| varactor | circuit/varactor.sp | three sg13_hv_svaricap (21 fingers in all), gates coupled through 55 µm MIM and biased at VCM, well on VTUNE |
| band_bank | circuit/band_bank.sp | three binary bits of 60 fF MIM units from each tank node to an hv nMOS switch at the virtual ground, its gate driven by an inverter on VDDA from BAND, its nodes biased from BAND through 50 kΩ |
| tank_inductor | circuit/tank_inductor.sp | two coupled 0.4471 nH halves at k 0.5, 2.313 Ω each |
| peak_detector | circuit/peak_detector.sp | full-wave followers on a 0.1 pF hold, replica at 3.3 times their density with a 167 Ω rppd drop, 22 kΩ RC filters, own bias switched off by DETEN |
| strongarm | circuit/strongarm.sp | hv pMOS input pair on VDDA, NAND SR latch, STROBE gated by DETEN and level-shifted, output NOR on VDDD that holds CMP low while DETEN is low |
| out_buffer | circuit/out_buffer.sp | npn pair AC-coupled to the tank, 2 mA hv nMOS tail, open collectors |
| bias | circuit/bias.sp | IREF mirror tree, VCM and VBUF |
| sar_cal | rtl/sar_cal.sv | the search: code 32 held for STARTUP 15 clocks after reset, SETTLE 7 clocks a trial, STROBE one clock, bit kept on CMP = 0, +1 saturating at 63 with MISS, DETEN high until DONE |

## The drawn core

`layout/vco_core.py` is a short KLayout script that places the kit's PCells for every device of
vco_core and wires them with straight metal. The N side is drawn and the P side is its mirror image
about the centre line; each side's Q2 and Q3 sit together next to its Q1, C1 and C2
sit beside their Q1, and substrate ties run under the pair. `make build` writes
build/layout/vco_core.gds, which is never committed, and `make layout-png` draws
doc/vco_core_layout.png from it with layout/plot_core.py.

![drawn CCNF core](doc/vco_core_layout.png)

`signoff/core.toml` signs off the core alone: DRC, LVS, capacitance-only extraction, the
flicker-suppression row on the extracted core, and our own check of the kit's LU.b and wide-line
spacing rules (layout/rule_check.py, with its tests in tests/test_layout_rules.py). Magic writes
each transistor finger as its own device, so `make build` takes its extraction (`signoff extract`)
and types it out again with the fingers of each transistor merged into one device of the schematic's sizes
(layout/merge_fingers.py; every net, wiring capacitance and other device as extracted), and that
is the netlist that core.toml's pex check signs off and every configuration simulates. In
`signoff/vco.toml` the core carries its layout too, so every bench of the whole macro simulates
the extracted core, with the estimated wire loads between blocks kept at the top level. startup,
swing_code and the model's transient never strobe the comparator, and run the top level with it
held in reset as its input pair's gate load (benches/ccnf_vco_held.sp, typed out by
benches/held_top.py).

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDDA | supply | 1.3 to 1.5 V | every analog block |
| VDDD | supply | 1.08 to 1.32 V | comparator output and level shifter, the logic |
| VSS | ground | 0 V | |
| VTUNE | in | 0.15 V to VDDA − 0.15 V, VDDA/2 while the search runs | tuning voltage |
| IREF | in | 20 µA into the pin | bias reference |
| VREF | in | 0.85 V | detector bias |
| VTGT | in | VREF + 0.30 V | amplitude target |
| CODE[5:0] | in | VDDD logic | tail code from sar_cal |
| BAND[2:0] | in | VDDD logic | coarse band, static; 1 is the default band, 7 the highest, 0 the lowest |
| STROBE | in | VDDD logic | comparator clock, evaluates while high |
| DETEN | in | VDDD logic | detector enable; low turns the detector's bias off and holds CMP low |
| CMP | out | VDDD logic | 1 when the swing reaches the target |
| OUTP, OUTN | out | open collector | RF output into 50 Ω pull-ups to VDDA |

The search logic sar_cal sits outside the macro and drives it through CODE, STROBE and DETEN:

| pin | direction | use |
|---|---|---|
| CLK | in | 50 MHz clock |
| RST_N | in | reset, asserted low, released through a two-flop synchroniser |
| CMP | in | from the macro's CMP |
| CODE[5:0] | out | to the macro's CODE |
| STROBE | out | to the macro's STROBE |
| DONE | out | high once the code is final |
| MISS | out | high with DONE when no code reaches the target (CODE then stays at 63) |
| DETEN | out | to the macro's DETEN: high while the search runs, low from DONE on |

RST_N must be held low until VDDA, VDDD, IREF, VREF and VTGT are valid, and may rise as soon as they
are. sar_cal then holds the reset code 32, the first trial, for 15 clocks (300 ns) while the bias
tree and the core power up, with STROBE, DONE and MISS low. DETEN rises on the third rising CLK
edge after RST_N rises, the first STROBE on the 24th and DONE on the 66th, about 1.3 µs after
RST_N. DETEN falls on the edge that raises DONE, so the detector and its replica draw no current
once the code is final, and CODE and MISS hold until RST_N falls again. An RST_N edge that lands
within a flop's setup time of a CLK edge can add one clock. Pulling RST_N low at any point
restarts the search from the start-up delay. VTUNE must be held at VDDA/2 from the release of
RST_N until DONE. A search with VTUNE at either end of its range fails the calibrated-swing row at
fast once VTUNE moves to the other end.

## Coarse bands

BAND[2:0] picks one of eight bands. BANDk high takes bit k's capacitance (1, 2 or 4 units) off the
tank, so the band number rises with frequency: band 0, every bit switched in, is the lowest and
band 7 the highest. Band 1 is the default band. It centres on 5.475 GHz at tt, and every locked
row is judged in it. BAND is static. The PLL's controller sets it while RST_N is low, and the
search then runs in that band. A band change asks for a new search (RST_N low, then high), because
the code that gives 300 mV differs from band to band. A band change while the core oscillates
does not stop it (band_step), but the swing is then off target until the next search.

## Results

Every figure here comes from ngspice with the kit's corner models, the drawn core extracted (capacitance only) and every other block as its transistor schematic, in the default band 1 and with no mismatch unless the row says so. Model figures come from the Python model (doc/model.md), and its phase noise is a Leeson estimate built from .noise. Every figure of the table comes from the `signoff run` of CI on commit ad3b37d (2026-12-26, a clean clone, `signoff/vco.toml` and `signoff/vco_fast.toml`), except the detector trip, from the hand runs recorded in doc/detector_trip.md, and the ramp search and the bands' own runs, from the hand runs named in their rows. The datasheet (doc/datasheet.md) holds the same results with the band table, the supply current by block and the plots.

| row (limit) | tt | slow | fast | bench | status |
|---|---|---|---|---|---|
| flicker_suppression (≥ 10 dB, each side, codes 16, 32, 48) | 28.9 to 33.9 dB | 25.8 to 29.8 dB | 31.2 to 36.4 dB | ccnf_noise | met |
| ccnf_stability (≥ 45°, at the operating point and oscillating) | 69.7° | 70.8° | 85 C not run (tool row); 67.8° at 50 C | ccnf_loop | met at tt, slow and the 50 C stand-in |
| ccnf_settling (≤ 140 ns, both Q1 collector currents within 1% of the step from code 32 to 48, own row) | 21.3 ns | 14.0 ns | 85 C not run (tool row); 19.3 ns at 50 C | ccnf_loop | met at tt, slow and the 50 C stand-in |
| startup_corners (≥ 150 mV at 500 ns, code 48) | 459 mV | 343 mV | 85 C not run (tool row); 566 mV at 50 C | startup | met at tt, slow and the 50 C stand-in |
| startup_mismatch (≥ 150 mV, 16 samples at slow) | | 314 to 356 mV, worst in sample 12 | | startup | met |
| power-up, end of the supply ramp to 90% of the swing at code 48 (own figure) | 198 ns | 238 ns; 234 to 246 ns over the 16 samples | 165 ns at 50 C | startup | printed |
| swing_code59 (≥ 305 mV at code 59, 16 samples at slow, own row) | | 371 to 416 mV, worst in sample 12 | | swing_code | met |
| band_low, band_high (≤ 5.41 GHz, ≥ 5.54 GHz, judged at tt) | 5.378, 5.571 GHz | 5.223, 5.384 GHz | 5.563, 5.798 GHz at 50 C | calibrate | met at tt |
| band_low_margin, band_high_margin (≤ 5.39 GHz, ≥ 5.56 GHz at tt, own rows) | 5.378, 5.571 GHz | | | calibrate | met |
| tuning_span (≥ 130 MHz) | 193 MHz | 162 MHz | 85 C not run (tool row); 235 MHz at 50 C | calibrate | met at tt, slow and the 50 C stand-in |
| supply_current (≤ 9 mA at tt, after calibration with the detector off) | 6.56 mA | 6.83 mA | 6.37 mA at 50 C | calibrate | met |
| vce_peak (≤ 1.6 V, over the whole calibrated run) | 1.279 V | 1.147 V | 85 C not run (tool row); 1.422 V at 50 C | calibrate | met at tt, slow and the 50 C stand-in |
| vce_margin (≤ 1.5 V, own rows) | 1.279 V | 1.147 V | 1.422 V at 50 C, 1.458 V at −20 C | calibrate | met |
| q1_out_of_saturation (base-collector forward ≤ 0.4 V at slow, own row) | 0.134 V | 0.310 V | −0.008 V at 50 C, 0.005 V at −20 C | calibrate | met at slow, printed elsewhere |
| calibration_tt, calibrated_swing (±20%) | code 22, −1.80% | code 37, −1.01% | 85 C not run (tool row); code 14, +1.44% at 50 C | calibrate | met at tt, slow and the 50 C stand-in |
| swing_centred (±5%, own rows) | −1.80% | −1.01% | +1.44% at 50 C; code 14, +2.24% at −20 C | calibrate | met |
| emitter set point, oscillating against the operating point (own figure) | −2.1 mV (0.141 against 0.143 V) | −3.5 mV | −0.9 mV at 50 C, −0.4 mV at −20 C | calibrate | printed |
| detector_off_swing (swing move when DETEN falls at code 32, ±2%, own rows) | −0.05% | −0.02% | −0.02% at 50 C | detector_off | met |
| detector's share of the supply, DETEN high against low at code 32 (own figure) | 0.54 mA (8.02 to 7.49 mA) | 0.48 mA | 0.57 mA at 50 C | detector_off | printed |
| search from a supply ramp (own run, no row) | | | code 21, +1.6% at 45 C, reset released 10 ns after the ramp (signoff sim on 8002087, 2026-12-26, 20.0 min beside other work, before the band bank) | search_ramp | met by hand |
| detector trip error against a pure sine (own run, no row) | −7.2% | −7.2% | −6.3%; −5.4% at −20 C, −6.1% at 50 C | detector_trip | recorded in doc/detector_trip.md |
| calibrated_code (2 to 61, 16 samples at slow, model) | | 35 to 42, highest in sample 12 | | model | met |
| model swing error after its search (own figure, model) | −2.7% | −1.2%; −5.2% to −0.3% over the 16 samples | | model | printed |
| model_code_tt, model_code_slow (within two codes of calibrate's 22 and 37, own rows, model) | 23 | 38 | | model | met |
| phase_noise (≤ −116 dBc/Hz at 6 MHz, worst VTUNE point, Leeson estimate, model) | −122.7 | −123.2 (−122.8 worst sample) | −121.9 | model | met |
| phase_noise_stretch (≤ −120 dBc/Hz, model) | −122.7 | −123.2 | −121.9 | model | met |
| phase noise with the CCNF loops opened (own figure, model) | −116.4 | −119.7 | −113.6 | model | printed |
| model_frequency (±1% at tt, mid VTUNE, model against a kicked transient) | +0.21% | −0.03% | | model | met |
| band bank: band_weight_b1, band_weight_b2 (1.9 to 2.1, 3.8 to 4.2, own rows) | 2.042, 4.122 | 2.040, 4.118 | 2.044, 4.128 | band_bank | met |
| band bank: band_q_on (each bit's Q at 5.5 GHz when on, ≥ 15, own rows) | 20.4 | 16.5 | 23.0 | band_bank | met |
| band bank: band_shift_levels (≤ 50 mV from the rails), band_static_current (≤ 0.1 µA, own rows) | under 1 µV, 0.15 nA | under 1 µV, 1.4 pA | 6.6 µV, 9.8 nA | band_bank | met |
| band_step_low, band_step_high (≥ 150 mV after a band step at code 32, own rows) | 345 mV in band 0, 565 mV in band 7 | | | band_step | met |
| model_frequency_top, model_frequency_bottom (±1% at tt, bands 7 and 0 against kicked transients, own rows, model) | −0.11%, −0.11% | | | model | met |
| band_span (≥ 130 MHz, every band, model) | 189 to 277 MHz | 156 to 233 MHz | 230 to 329 MHz | model | met |
| band_kvco (≤ 250 MHz/V, every band's span over the VTUNE range, model) | 172 to 252 MHz/V | 156 to 233 MHz/V | 192 to 274 MHz/V | model | missed at tt by band 7 and at fast by bands 6 and 7, pending with three attempts |
| band_overlap (≥ 30%, model) | 66% | 59% | 72% | model | met |
| coverage_low, coverage_high (≤ 5.15 GHz, ≥ 5.85 GHz, the union of the bands, model) | 5.319, 6.100 GHz | 5.163, 5.894 GHz | 5.502, 6.329 GHz | model | coverage_high met; coverage_low missed at every corner, pending with three attempts |
| band_phase_noise (≤ −116 dBc/Hz, every band, worst VTUNE point, model) | −122.6 | −122.8 | −121.9 | model | met |
| logic_bench, logic_reset (0 failures, 0 unknowns) | 0, 0 | | | sar_bench | met |
| logic_setup_slack, logic_hold_slack (≥ 0 ns), logic_route (0) | 8.565 ns, 0.129 ns, 0 | | | sar_flow | met |

The fast corner runs at 85 C, where no transient with the kit's varactor can run (the kit issue "sg13_hv_svaricap: ngspice transient fails above 52.47 C with positive control bias (dsubw vj=0.1 without TLEVC)"): every transient stops at its first steps. Those rows stand in `signoff/pending` with reasons that start with 'tool:', and own rows at fast process and supply and 50 C stand in for them, with calibrate also at −20 C, the cold crossing. They are in `signoff/vco_fast.toml`, which gave SIGNOFF PASS; `signoff/vco.toml` gave SIGNOFF OPEN, the open items being the six tool rows and the two band rows (band_kvco and coverage_low) with their recorded attempts, and its four planted faults caught. Each block's shortest bench was also run once at the corner crossings, outside CI, with its results in doc/corner_crossings.md; those runs predate the band bank.

Every deck of that run found its operating point by Newton iteration or gmin stepping, with no transient fallback.

The bands' own runs outside CI are in the datasheet: calibrate in the lowest and the highest band at slow (codes 42 and 14, `make band-calibrate`), the model's 16 mismatch samples there (`make band-samples`) and the table of every band (`make band-table`, doc/bands.md).

### Run times

Minutes a run on one thread, from the CI run on commit dea803b (2026-12-26, `time bash .ci/run` with CI=true and no HOME on a clean clone, nothing else running), read from the oldest and newest file of each run's folder by `doc/run_times.py`, with the runs sharing the 8 cores. That run printed the same figures as the run on ad3b37d that the results above name, to the last digit.

| bench | runs in CI | minutes a run | core-minutes |
|---|---|---|---|
| calibrate | tt, slow (vco.toml); fast at 50 C and at −20 C (vco_fast.toml); fast at 85 C stops at once | 14.8, 18.5; 16.5, 17.6 | 67.3 |
| model | tt, slow, fast, 16 mismatch samples at slow | 2.5, 2.4, 1.1, 1.5 to 2.6 | 32.7 |
| startup | tt, slow, 16 mismatch samples at slow, fast at 85 C stops at once; fast at 50 C | 1.1 to 1.7; 2.4 | 26.4 |
| ccnf_loop | tt, slow, fast at 85 C (its AC half); fast at 50 C | 4.2, 4.0; 4.6 | 12.8 |
| detector_off | tt, slow; fast at 50 C | 3.0, 3.2; 3.8 | 10.0 |
| swing_code | 16 mismatch samples at slow | 0.54 to 0.74 | 9.9 |
| planted faults | the CCNF slip (ccnf_noise at three corners), the start-up slip (sar_bench), the DAC slip (model at tt), the band bit swap (band_bank at three corners) | seconds, seconds, 2.7, seconds | 2.8 |
| sar_flow | once, on two threads | 1.3 | 1.3 |
| band_step | tt | 0.72 | 0.7 |
| band_bank, ccnf_noise, sar_bench | three corners each; once | seconds | 0.2 |
| signoff/core.toml, unit tests | DRC, LVS, extraction, ccnf_noise, own rule checks, layout slip; tests/ and the flow script's test | under a minute in all | |

The runs add up to 164.0 core-minutes. `time` gave 23.1 min of wall time, 163.3 min of user and 1.5 min of system time, so CI's CPU time was 164.8 min, over the 140 CPU-min and 20 min on 8 cores that "CCNF LC VCO macro: architecture" (section "Cost of the sign-off") sets for CI. It meets the specification's 30 min. The machine was slow during that run. sar_flow, whose inputs did not change, took 1.3 min against 0.9 min on f31f8f6, and the model's detector deck at slow, run alone as a fixed reference, took 55.4 s of CPU just after the run against 31.9 s half an hour before it. CI on f31f8f6, which had every bench of dea803b except the band bank in ccnf_loop, took 18.4 min and 133.5 CPU-min with the machine at its usual speed, and the bank in ccnf_loop adds about 2.6 CPU-min to that, about 136 CPU-min in all. CI on 0a09f61, which changed only documents and signoff/pending, gave the same figures again in 24.0 min and 172.4 CPU-min on the still slow machine. That is an estimate from two runs, not a measurement, so the budget stands in signoff/pending until a run at the usual speed shows it. On a 2-core machine the Makefile runs the two configurations one after the other on both cores, which means about 68 min at the usual speed.

The band bank adds nine kit transistors to every bench of the whole macro, about 28% more CPU per Newton iteration of the held top level. The model's detector run on the trapezoidal rule with shorter ramps paid for most of it (the note on run time). search_ramp is not run in CI; it takes about as long as a calibrate run.

## Commands

    make test           # what CI runs: build, the project's own tests, signoff run on each configuration (vco and vco_fast side by side, or one after the other below four cores), signoff/pending
    make calibrate      # the calibrate bench at typical, through signoff sim, printing its figures
    make detector       # the detector's trip and DETEN benches at tt, slow and fast
    make model          # the model of frequency, code and phase noise at tt, slow and fast (doc/model.md)
    make search-ramp    # a search released as soon as the supplies have ramped, fast at 45 C
    make trial-settle   # one search trial's code step and back, at slow and at fast at 50 C
    make crossings      # each block's shortest bench at the corner crossings, into doc/corner_crossings.md
    make supply-split   # supply current by block at tt, at calibrate's code 22, detector off
    make band-calibrate # calibrate in the lowest and the highest band at slow
    make band-samples   # the model's 16 mismatch samples at slow in the lowest and the highest band
    make band-table     # every band's ends, Kvco, code and phase noise from the model, into doc/bands.md
    make plots          # doc/tuning_curve.png, doc/band_tuning.png and doc/phase_noise.png from build/signoff/vco/spec; needs matplotlib
    make layout-png     # the picture of the drawn core
    python3 doc/run_times.py build/signoff/vco build/signoff/vco_fast   # minutes a run and core-minutes of each bench after make test

CI runs `.ci/run`, which installs what it needs (make, patch, git, python3-venv from Debian and
NumPy from PyPI into a venv under build/) and calls `make test`. It needs ngspice, Icarus Verilog, KLayout,
OpenROAD-flow-scripts with the ihp-sg13g2 platform, the IHP SG13G2 kit under PDK_ROOT and the
`signoff` command on the machine.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the
project's benches at the tt, slow and fast corners. Its last line is the verdict, and only
SIGNOFF PASS is signed off. There are three configurations: `signoff/core.toml` for the drawn core,
`signoff/vco.toml` for the macro with the locked rows, and `signoff/vco_fast.toml` for the fast
corner's own rows at 50 C and −20 C, which runs beside vco.toml so that its two long calibrate runs
start at once (after it, on every core, on a machine with fewer than four cores). Rows that are not met yet, and parts that are not built yet, stand in
`signoff/pending` with their reasons and best figures. CI prints that list at the end of every run.

The swing, frequency, code, logic-level, edge and peak-difference measurements of the transistor
benches are ngspice command scripts in benches/measure, which the calibrate, startup, swing_code
and search_ramp decks call by name. tests/test_measure.py runs each on made-up signals with known
answers (a 300 mV sine at 5.5 GHz, a code bus that changes at a known time, collector and emitter
waves with a known peak difference) and on missing or garbled input, which must fail.

The documents are in doc/: the datasheet (doc/datasheet.md), the design review table (doc/design_review.rst), the detector and
comparator (doc/detector_trip.md), the model (doc/model.md), and one short note per design
failure met so far (doc/notes/).
