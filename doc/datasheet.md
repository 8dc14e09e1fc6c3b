# anglequiet: 5.4 GHz self-calibrating CCNF LC VCO on IHP SG13G2

anglequiet is a hard macro for the 5 GHz Wi-Fi radio of a wearable health monitor. Its core is a
differential common-base Colpitts pair on npn13G2. Each core transistor sits in a current-current
negative feedback (CCNF) loop that senses its emitter current at low frequency and returns the
error to its base, so the transistor's flicker noise is suppressed before it can move the bias and
upconvert into close-in phase noise. The tank is a lumped 1.341 nH centre-tapped inductor with a Q
of 10, which stays outside the drawn core, an accumulation-mode MOS varactor AC-coupled to the
collectors, and a bank of three binary bits of switched MIM that gives eight coarse bands. A 6-bit
tail DAC of rppd legs at the emitters sets the core current.

At start-up the search logic `sar_cal` picks the smallest tail code whose swing reaches 300 mV peak
on each side. A peak detector with a replica at the target level turns the swing into a DC level,
and a StrongARM comparator answers one question per trial. An open-collector npn pair, AC-coupled to
the tank, drives the output into 50 Ω pull-ups.

![drawn CCNF core](vco_core_layout.png)

The drawn core (above) measures 200.8 µm by 106.5 µm, the bounding box of the GDS that `make build`
writes, read with KLayout on 2026-12-26.
The N side is drawn and the P side is its mirror image. It is DRC clean, and LVS matches its 25
devices and 12 ports. Extraction, which takes capacitance only, finds 243.2 fF of wiring. Our
own checks of the kit's LU.b and wide-line spacing rules find no violation (CI run of
`signoff/core.toml` on commit c334260).

## Pins

The macro `ccnf_vco`:

| pin | direction | level | use |
|---|---|---|---|
| VDDA | supply | 1.3 to 1.5 V | every analog block |
| VDDD | supply | 1.08 to 1.32 V | comparator output and level shifter |
| VSS | ground | 0 V | common ground |
| VTUNE | in | 0.15 V to VDDA − 0.15 V | tuning voltage from the loop filter |
| IREF | in | 20 µA into the pin | bias reference |
| VREF | in | 0.85 V | detector bias |
| VTGT | in | VREF + 0.30 V | amplitude target, VTGT − VREF is the wanted peak swing a side |
| CODE[5:0] | in | VDDD logic | tail code from `sar_cal` |
| BAND[2:0] | in | VDDD logic | coarse band from the PLL's controller, static; 1 is the default band |
| STROBE | in | VDDD logic | comparator clock, evaluates while high |
| DETEN | in | VDDD logic | detector enable from `sar_cal`; low turns the detector's bias off and holds CMP low |
| CMP | out | VDDD logic | 1 when the swing reaches the target, held until the next strobe |
| OUTP, OUTN | out | open collector | RF output into 50 Ω pull-ups to VDDA |

The search logic `sar_cal` runs on VDDD in the kit's logic cells:

| pin | direction | use |
|---|---|---|
| CLK | in | 50 MHz clock |
| RST_N | in | asynchronous reset, active low, synchronised inside |
| CMP | in | from the macro's CMP |
| CODE[5:0] | out | to the macro's CODE, 32 during reset |
| STROBE | out | to the macro's STROBE, high for one clock per trial |
| DONE | out | high once the search has finished, after which CODE holds |
| MISS | out | high with DONE when no code reached the target, CODE is then 63 |
| DETEN | out | to the macro's DETEN, high from the release of reset until DONE |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.3 | 1.4 | 1.5 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −20 | 27 | 85 | °C |
| IREF, from a high-impedance source | | 20 | | µA |
| VREF | | 0.85 | | V |
| VTGT | | 1.15 | | V |
| VTUNE | 0.15 | | VDDA − 0.15 | V |
| CLK of `sar_cal` | | 50 | | MHz |
| pull-up on OUTP and OUTN, to VDDA | | 50 | | Ω |
| pad capacitance on OUTP and OUTN | | 300 | | fF |

The benches drive VREF, VTGT and VTUNE through 1 kΩ (VREF and VTGT with 2 pF to ground), CLK
through 50 Ω with 100 ps edges and RST_N through 1 kΩ. CODE and STROBE come from the kit's buffers
(sg13g2_buf_1 to sg13g2_buf_16, scaled with the DAC switch that each CODE bit drives), and CMP drives
an sg13g2_buf_1. These are the loads that every figure below was taken with.

The three corners of sign-off are:

| corner | MOS | resistors, capacitors, HBT | VDDA (V) | VDDD (V) | temperature (°C) |
|---|---|---|---|---|---|
| tt | tt | typical | 1.4 | 1.2 | 27 |
| slow | ss | wcs | 1.3 | 1.08 | −20 |
| fast | ff | bcs | 1.5 | 1.32 | 85 |

## Start-up and calibration

RST_N must be held low until VDDA, VDDD, IREF, VREF and VTGT are valid, and may rise as soon as they
are. BAND must be set while RST_N is low, and the search then runs in that band. A band change asks
for a new search (RST_N low, then high). The core starts on its own and oscillates at the reset code 32. After RST_N rises, `sar_cal`
raises DETEN, holds code 32 for 15 more clocks (300 ns) while the bias tree and the swing settle,
and then tries bits 5 down to 0. Each trial applies the code, waits 7 clocks for the swing and the
detector to settle, raises STROBE for one clock and keeps the bit when CMP is 0. The kept bits are
the largest code below the target, so the search finishes on that code plus one. The first STROBE
rises on the 24th clock edge after RST_N and DONE on the 66th (1.31 µs). DETEN falls with DONE, and
the code holds until the next reset.

## Modes

| mode | when | detector and comparator | CMP | supply current at tt |
|---|---|---|---|---|
| searching | from the release of RST_N until DONE, DETEN high | on, 0.48 to 0.57 mA from VDDA | the comparator's decision | 8.02 mA at code 32 |
| calibrated | after DONE, DETEN low | off, under 1 µA | held low | 7.48 mA at code 32, 6.93 mA at the calibrated code 26 |

After calibration STROBE stays low and the detector is off, and VTUNE is free to move over its whole
range with the code held. Turning the detector off moves the swing by less than 0.1% (detector_off).

## Results

Every circuit figure comes from ngspice with the kit's corner models and no mismatch unless the
row says so. Its source is one of these:

- extracted: the drawn core extracted by Magic (wiring capacitance, no resistance) with each
  transistor's fingers merged into one device, every other block as its transistor schematic, and
  the top level's estimated wire loads; startup, swing_code and the model's transient hold the
  comparator, which they never strobe, as its input pair's gate load
- schematic: transistor schematics only
- model: the Python model of frequency, amplitude and noise
- RTL and routed: `sar_cal` in Icarus Verilog, and after the OpenROAD flow

Unless a row names another run, the figures come from the `signoff run` of CI on commit c334260
(2026-12-26, a clean clone; `signoff/vco.toml` and `signoff/vco_fast.toml`). The limits are the
specification's unless a row says own. The searching and calibrated currents in the modes table
come from detector_off in that run, at tt and code 32 with DETEN falling.

At fast, the kit's varactor model cannot run a transient in ngspice above 52.47 °C (kit issue
"sg13_hv_svaricap: ngspice transient fails above 52.47 C with positive control bias (dsubw vj=0.1
without TLEVC)"). Every figure in the fast columns of the first two tables therefore comes from a
run at 50 °C with the fast models and supplies, except the flicker suppression, which comes from
.op and .noise at 85 °C, and the rows marked −20 °C, the cold crossing of fast process and 1.5 V.

### Calibration, swing and tuning

| figure | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| calibrated code | | 26 | 36 | 20; 22 at −20 °C | calibrate | extracted |
| swing a side after calibration (mV) | | 299.1 | 297.3 | 299.7; 308.2 at −20 °C | calibrate | extracted |
| swing error against 300 mV (%) | ±20; ±5, own | −0.28 | −0.91 | −0.12; +2.75 at −20 °C | calibrate | extracted |
| peak VCE of any RF npn over the calibrated run (V) | ≤ 1.6; ≤ 1.5, own | 1.299 | 1.176 | 1.435; 1.462 at −20 °C | calibrate | extracted |
| largest base-collector forward voltage of Q1 (V) | ≤ 0.4 at slow, own | 0.256 | 0.381 | 0.140; 0.159 at −20 °C | calibrate | extracted |
| frequency at VTUNE 0.15 V (GHz) | ≤ 5.41 at tt | 5.267 | 5.160 | 5.390; 5.389 at −20 °C | calibrate | extracted |
| frequency at VTUNE VDDA − 0.15 V (GHz) | ≥ 5.54 at tt | 5.669 | 5.522 | 5.841; 5.855 at −20 °C | calibrate | extracted |
| tuning span (MHz) | ≥ 130 | 401 | 362 | 451; 466 at −20 °C | calibrate | extracted |
| supply current after calibration, VDDA and VDDD (mA) | ≤ 9 at tt | 6.93 | 6.76 | 7.02; 6.69 at −20 °C | calibrate | extracted |
| swing at code 59, 16 mismatch samples (mV) | ≥ 305, own | | 372 to 432 | | swing_code | extracted |
| swing move when DETEN falls at code 32 (%) | ±2, own | −0.07 | −0.04 | −0.08 | detector_off | extracted |

The peak VCE is the peak of Q1 over the whole calibrated run, reached after VTUNE steps to its high
end, where the swing is largest. Rct (52 Ω) drops the collectors by about 0.23 V, which keeps it
38 mV under 1.5 V at fast and −20 °C, and the lower collector leaves Q1 0.26 V short of the 0.66 V
of base-collector forward voltage at which its base current starts to rise at slow.

### CCNF loop and start-up

| figure | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| flicker suppression at 10 kHz, each side, codes 16, 32, 48 (dB) | ≥ 10 | 28.9 to 33.9 | 25.8 to 29.8 | 31.2 to 36.4 (85 °C) | ccnf_noise | extracted |
| loop gain at low frequency, codes 16 to 48 (dB) | | 24.7 to 29.9 | 21.6 to 25.9 | 28.6 to 33.9 | ccnf_loop | extracted |
| loop unity-gain frequency, at the operating point and oscillating (MHz) | | 20.4 to 25.9 | 17.7 to 21.6 | 24.3 to 32.0 | ccnf_loop | extracted |
| loop phase margin, worst (°) | ≥ 45 | 68.8 | 70.4 | 66.5 | ccnf_loop | extracted |
| collector current settling to 1% of the step from code 32 to 48 (ns) | ≤ 140, own | 22.4 | 14.7 | 21.6 | ccnf_loop | extracted |
| swing 500 ns after power-up at code 48 (mV) | ≥ 150 | 417 | 336 | 476 | startup | extracted |
| the same, 16 mismatch samples (mV) | ≥ 150 | | 298 to 357 | | startup | extracted |
| end of the supply ramp to 90% of the swing at code 48 (ns) | | 205 | 243; 236 to 256 over 16 samples | 176 | startup | extracted |

The settling is that of both Q1 collector currents together, read through a 0 V source at the
centre tap and averaged over whole tank periods, against 1% of the step's own size.

### Detector, comparator and output

| figure | limit | tt | slow | fast | bench and run | source |
|---|---|---|---|---|---|---|
| detector trip error against 300 mV of pure sine (%) | | −7.22 | −7.17 | −6.32 (85 °C); −5.39 at −20 °C, −6.06 at 50 °C | detector_trip, hand runs r3_det and r3_det_fat, 2026-12-26 | schematic |
| comparator delay, STROBE to CMP (ns) | ≤ 19.5, own | 7.18 | 11.43 | 6.05 | the same | schematic |
| detector and comparator current from VDDA while strobing (µA) | | 530.0 | 476.3 | 568.4 | the same | schematic |
| the same with DETEN low (µA) | | 0.45 | 0.50 | 0.42 | the same | schematic |
| DETEN rising to DETP and DETM within 1% (ns) | | 73.2 | 112.8 | 47.7 | the same | schematic |
| differential output peak into the 50 Ω pull-ups, 300 mV a side on the tank (mV) | | not run | 130.1 | not run | out_buffer_check, `make crossings` on commit 07388ed, 2026-12-25 | schematic |
| output buffer tail current (mA) | | not run | 1.909 | not run | the same | schematic |

The detector trips about 7% below a pure sine on purpose: the collector's even harmonics depress its
crest against half its peak-to-peak, which is what the swing rows read (see the detector document).
The DETEN figures are those of the detector bench before it was split; detector_enable, which carries them now, read the same to the digits shown at tt and slow (signoff sim, 2026-12-26). The detector runs hold no mismatch, and detector_trip at fast runs at 85 °C because it has no
varactor. The output figures come from the slow_cold crossing, which is the slow corner itself. The
buffer has not been run alone at tt or fast, nor since this step. More detail on the detector and
the comparator is in the detector document (doc/detector_trip.md).

### Search logic

| figure | limit | result | bench | source |
|---|---|---|---|---|
| failures of the self-checking bench | 0 | 0 | sar_bench | RTL |
| unknown outputs after reset | 0 | 0 | sar_bench | RTL |
| worst setup slack, slow and fast with 5% derate (ns) | ≥ 0 | 8.565 | sar_flow | routed |
| worst hold slack, slow and fast with 5% derate (ns) | ≥ 0 | 0.129 | sar_flow | routed |
| violations after detailed routing | 0 | 0 | sar_flow | routed |

### Model figures

The model (doc/model.md) takes every parameter from its own short runs of the blocks at the corner
and sample that it is given. Its phase noise is a Leeson estimate built from .noise. The three
values of a row are at VTUNE = 0.15 V, VDDA/2 and VDDA − 0.15 V, and the fast column is at 85 °C,
where the model runs no transient.

| figure | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| phase noise at 6 MHz offset, loop closed (dBc/Hz) | ≤ −116 at the worst corner, stretch −120 | −122.8, −124.0, −125.0 | −123.4, −124.2, −124.9 | −120.3, −123.4, −125.3 | model | model |
| the same, 16 mismatch samples at slow, worst (dBc/Hz) | | | −122.9 | | model | model |
| phase noise at 6 MHz offset, CCNF loop opened (dBc/Hz) | | −117.1, −118.2, −119.3 | −119.9, −120.7, −121.4 | −112.8, −115.8, −117.7 | model | model |
| oscillation frequency (GHz) | | 5.257, 5.388, 5.703 | 5.146, 5.262, 5.540 | 5.377, 5.525, 5.879 | model | model |
| model frequency against a kicked transient at mid VTUNE (%) | ±1 at tt | +0.59 | +0.36 | | model | model |
| loaded Q | | 7.78, 7.82, 7.90 | 7.64, 7.67, 7.76 | 7.97, 8.00, 8.08 | model | model |
| tank power (mW) | | 0.41, 0.57, 0.86 | 0.45, 0.58, 0.81 | 0.23, 0.50, 0.92 | model | model |
| noise factor (dB) | | 8.84, 9.00, 9.35 | 9.43, 9.59, 9.94 | 8.02, 8.18, 8.56 | model | model |
| flicker corner, loop closed and opened (kHz) | | 344 and 17700 | 350 and 8260 | 294 and 29900 | model | model |
| detector trip error (%) | | −6.77 | −6.81, samples −9.59 to −4.70 | −5.90 | model | model |
| swing error after the model's search (%) | | −1.14 | −2.70, samples −5.77 to +0.84 | | model | model |
| calibrated code, 16 mismatch samples | 2 to 61 | | 34 to 43 | | model | model |

The worst phase noise is at fast and the low end of VTUNE, where the swing is smallest. At 6 MHz
the CCNF loop gains 5.7 dB at tt, 3.5 dB at slow and 7.6 dB at fast at that end of VTUNE, all of it
through the flicker corner. The swing error is the model's fundamental of (TP − TN)/2 at its
calibrated code against 300 mV; one of the 16 mismatch samples at slow (sample 5, whose detector
trips 9.6% low) lands 5.6% under the target, outside the ±5% that the transistor rows hold without
mismatch.

## Calibrated code at each corner

| corner | transistors (calibrate) | model (model bench) |
|---|---|---|
| tt | 26 | 28 |
| slow | 36 | 37 |
| fast | 20 at 50 °C, 22 at −20 °C | 18 at 85 °C, from the compressed two-port alone |

The transistor codes are from the calibrate bench on the extracted core in the CI run on commit
c334260. The model's code comes from its own search on its swing-against-code curve, fitted to a kicked
transient at the same corner. At fast, where no transient can run at 85 °C, the model's code comes
from the compressed two-port alone, which reads about five codes below the fitted curve at tt and
slow (23 and 31 there).

## Supply current by block

The split below is taken at tt at calibrate's code 26 with VTUNE at VDDA/2 and DETEN low, as after
the search, while the macro oscillates. The bench `supply_split` runs a copy of the top level with a
0 V source in series with each block's supply and return pins, typed out by
benches/supply_split_top.py, and it reads the last 40 ns of a 200 ns run that starts with a current
kick across the tank. It was run by hand with `make supply-split` (`signoff sim signoff/vco.toml
supply_split --corner tt`, run r2_split) on 2026-12-26, on the circuit of commit be532d2, in 1.1 min
on one thread. The source is extracted.

| block | what the current feeds | from | mA |
|---|---|---|---|
| core | Q1 collectors, both sides, through Rct | VDDA | 4.721 |
| loop feeds | hv pMOS feeds of B and Q3, carrying Q2, Q3 and the base current of Q1 | VDDA | 0.207 |
| peak detector | off with DETEN low, under 1 nA | VDDA, VDDD | 0.000 |
| comparator | idle after the search, under 1 nA | VDDA, VDDD | 0.000 |
| output buffer | tail current through the 50 Ω pull-ups | VDDA | 1.933 |
| bias | mirror references, VBUF (with the buffer's base current), VCM divider | VDDA | 0.051 |
| IREF | the reference current itself, drawn from VDDA by the bench's source | VDDA | 0.020 |
| total | | VDDA and VDDD | 6.932 |

The blocks add up to the supplies within 1 nA. The tail DAC draws nothing from a supply. It carries
4.765 mA to VSS, the emitter current of both Q1 plus about 20 µA from each Q3. The buffer's tail
carries 1.937 mA, which is the pull-up current plus its base current through VBUF.

The total agrees with calibrate's 6.929 mA at tt in the CI run within 0.04%. The swing reads 296.9 mV
a side here against 299.1 mV in calibrate, which reads after more than a microsecond of
oscillation, and this run still shows a 0.25% fall of the swing between its last two 40 ns windows.
Before this step the macro drew 7.74 mA at tt: the detector's 0.52 mA is now off after the search,
and the lower code takes 0.28 mA less through the core.

## Tuning curve

![tuning curve at tt, slow and fast](tuning_curve.png)

The plot shows the model's frequency against VTUNE at tt, slow and fast, with the transistors' band
ends from calibrate at 0.15 V and VDDA − 0.15 V marked (fast at 50 °C). It is drawn by
`make plots` (doc/datasheet_plots.py) from the figures that the model and calibrate benches printed
in the CI run on commit be532d2, the fast points from its `signoff/vco_fast.toml` run.

## Phase noise

![Leeson estimate at the worst corner](phase_noise.png)

The plot shows the Leeson estimate (model) from 100 kHz to 100 MHz offset at the worst corner's
worst VTUNE point, with the CCNF loop closed and opened, and the limit of −116 dBc/Hz at 6 MHz. The
parameters (loaded Q, tank power, noise factor, flicker corner) are those that the model prints for
that point, in the CI run on commit be532d2. ngspice has no periodic noise analysis, so the figure is a Leeson estimate built from
.noise and not a simulated phase noise. The opened curve takes the flicker corner that reproduces
the model's open-loop figure at 6 MHz. The plot is drawn by `make plots`.

## Not covered

- The fast corner's transient figures at 85 °C (calibration, swing, peak VCE, span, start-up, loop
  margin and settling) are not run, because of the kit issue above. They stand in signoff/pending
  as tool rows, with the 50 °C figures above in their place.
- The supply split holds no mismatch and runs at tt alone.
- The output buffer's swing has been simulated at the slow corner alone, before this step.
- The detector's trip under mismatch is known only from the model's 16 samples at slow.
