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
`signoff/core.toml` on commit ad3b37d). The coarse bands left C1, C2 and Q1 as they were, so the
drawn core did not change.

## Pins

The macro `ccnf_vco`:

| pin | direction | level | use |
|---|---|---|---|
| VDDA | supply | 1.3 to 1.5 V | every analog block |
| VDDD | supply | 1.08 to 1.32 V | comparator output and level shifter |
| VSS | ground | 0 V | common ground |
| VTUNE | in | 0.15 V to VDDA − 0.15 V, VDDA/2 while the search runs | tuning voltage from the loop filter |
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
| VTUNE | 0.15 | VDDA/2 while the search runs | VDDA − 0.15 | V |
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
are. VTUNE must be held at VDDA/2 from the release of RST_N until DONE. A search with VTUNE at
either end of its range fails the calibrated-swing row at fast once VTUNE moves to the other end.
BAND must be set while RST_N is low, and the search then runs in that band. A band change asks for a
new search (RST_N low, then high). The core starts on its own and oscillates at the reset code 32.
After RST_N rises, `sar_cal` raises DETEN, holds code 32 for 15 more clocks (300 ns) while the bias
tree and the swing settle, and then tries bits 5 down to 0. Each trial applies the code, waits 7
clocks for the swing and the detector to settle, raises STROBE for one clock and keeps the bit when
CMP is 0. The kept bits are the largest code below the target, so the search finishes on that code
plus one. The first STROBE rises on the 24th clock edge after RST_N and DONE on the 66th (1.31 µs).
DETEN falls with DONE, and the code holds until the next reset.

## Modes

| mode | when | detector and comparator | CMP | supply current at tt |
|---|---|---|---|---|
| searching | from the release of RST_N until DONE, DETEN high | on, 0.48 to 0.57 mA from VDDA | the comparator's decision | 8.02 mA at code 32 |
| calibrated | after DONE, DETEN low | off, under 1 µA | held low | 7.49 mA at code 32, 6.56 mA at the calibrated code 22 |

After calibration STROBE stays low and the detector is off. After a search at VDDA/2, VTUNE is free
to move over its whole range with the code held. Turning the detector off moves the swing by less
than 0.1% (detector_off).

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

Unless a row names another run, the figures come from the `signoff run` of CI on commit ad3b37d
(2026-12-26, a clean clone; `signoff/vco.toml` and `signoff/vco_fast.toml`), in the default band 1. The limits are the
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
| calibrated code | | 22 | 37 | 14; 14 at −20 °C | calibrate | extracted |
| swing a side after calibration (mV) | | 294.6 | 297.0 | 304.3; 306.7 at −20 °C | calibrate | extracted |
| swing error against 300 mV (%) | ±20; ±5, own | −1.80 | −1.01 | +1.44; +2.24 at −20 °C | calibrate | extracted |
| peak VCE of any RF npn over the calibrated run (V) | ≤ 1.6; ≤ 1.5, own | 1.279 | 1.147 | 1.422; 1.458 at −20 °C | calibrate | extracted |
| largest base-collector forward voltage of Q1 (V) | ≤ 0.4 at slow, own | 0.134 | 0.310 | −0.008; 0.005 at −20 °C | calibrate | extracted |
| frequency at VTUNE 0.15 V (GHz) | ≤ 5.41 at tt; ≤ 5.39, own | 5.378 | 5.223 | 5.563; 5.554 at −20 °C | calibrate | extracted |
| frequency at VTUNE VDDA − 0.15 V (GHz) | ≥ 5.54 at tt; ≥ 5.56, own | 5.571 | 5.384 | 5.798; 5.798 at −20 °C | calibrate | extracted |
| tuning span (MHz) | ≥ 130 | 193 | 162 | 235; 244 at −20 °C | calibrate | extracted |
| supply current after calibration, VDDA and VDDD (mA) | ≤ 9 at tt | 6.56 | 6.83 | 6.37; 5.89 at −20 °C | calibrate | extracted |
| swing at code 59, 16 mismatch samples (mV) | ≥ 305, own | | 371 to 416 | | swing_code | extracted |
| swing move when DETEN falls at code 32 (%) | ±2, own | −0.05 | −0.02 | −0.02 | detector_off | extracted |

The peak VCE is the peak of Q1 over the whole calibrated run, reached after VTUNE steps to its high
end, where the swing is largest. Rct (52 Ω) drops the collectors by about 0.2 V, which keeps it
42 mV under 1.5 V at fast and −20 °C, and the lower collector leaves Q1 0.35 V short of the 0.66 V
of base-collector forward voltage at which its base current starts to rise at slow.

### CCNF loop and start-up

| figure | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| flicker suppression at 10 kHz, each side, codes 16, 32, 48 (dB) | ≥ 10 | 28.9 to 33.9 | 25.8 to 29.8 | 31.2 to 36.4 (85 °C) | ccnf_noise | extracted |
| loop gain at low frequency, codes 16 to 48 (dB) | | 24.7 to 29.9 | 21.6 to 25.9 | 28.6 to 33.9 | ccnf_loop | extracted |
| loop unity-gain frequency, at the operating point and oscillating (MHz) | | 20.4 to 25.9 | 17.7 to 21.5 | 24.3 to 32.9 | ccnf_loop | extracted |
| loop phase margin, worst (°) | ≥ 45 | 69.7 | 70.8 | 67.8 | ccnf_loop | extracted |
| collector current settling to 1% of the step from code 32 to 48 (ns) | ≤ 140, own | 21.3 | 14.0 | 19.3 | ccnf_loop | extracted |
| swing 500 ns after power-up at code 48 (mV) | ≥ 150 | 459 | 343 | 566 | startup | extracted |
| the same, 16 mismatch samples (mV) | ≥ 150 | | 314 to 356 | | startup | extracted |
| end of the supply ramp to 90% of the swing at code 48 (ns) | | 198 | 238; 234 to 246 over 16 samples | 165 | startup | extracted |

The settling is that of both Q1 collector currents together, read through a 0 V source at the
centre tap and averaged over whole tank periods, against 1% of the step's own size. ccnf_loop runs
the core with its DAC, varactor, inductor, bias and the band bank in the default band.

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
| phase noise at 6 MHz offset, loop closed (dBc/Hz) | ≤ −116 at the worst corner, stretch −120 | −122.7, −123.0, −123.4 | −123.2, −123.3, −123.6 | −121.9, −122.5, −123.2 | model | model |
| the same, 16 mismatch samples at slow, worst (dBc/Hz) | | | −122.8 | | model | model |
| phase noise at 6 MHz offset, CCNF loop opened (dBc/Hz) | | −116.4, −116.7, −117.1 | −119.7, −119.9, −120.1 | −113.6, −114.2, −114.8 | model | model |
| oscillation frequency (GHz) | | 5.373, 5.438, 5.573 | 5.215, 5.268, 5.380 | 5.560, 5.639, 5.802 | model | model |
| model frequency against a kicked transient at mid VTUNE (%) | ±1 at tt | +0.21 | −0.03 | | model | model |
| loaded Q | | 7.16, 7.16, 7.16 | 6.89, 6.88, 6.87 | 7.38, 7.38, 7.38 | model | model |
| tank power (mW) | | 0.48, 0.54, 0.63 | 0.55, 0.60, 0.68 | 0.40, 0.47, 0.60 | model | model |
| noise factor (dB) | | 8.77, 8.84, 8.97 | 9.57, 9.63, 9.74 | 7.93, 8.01, 8.15 | model | model |
| flicker corner, loop closed and opened (kHz) | | 344 and 21100 | 350 and 8080 | 293 and 36800 | model | model |
| detector trip error (%) | | −6.44 | −6.49, samples −9.21 to −4.35 | −5.53 | model | model |
| swing error after the model's search (%) | | −2.68 | −1.19, samples −5.17 to −0.27 | | model | model |
| calibrated code, 16 mismatch samples | 2 to 61 | | 35 to 42 | | model | model |

The worst phase noise is at fast and the low end of VTUNE, where the swing is smallest. At 6 MHz
the CCNF loop gains 6.3 dB at tt, 3.5 dB at slow and 8.3 dB at fast at that end of VTUNE, all of it
through the flicker corner. The swing error is the model's fundamental of (TP − TN)/2 at its
calibrated code against 300 mV; one of the 16 mismatch samples at slow (sample 5, whose detector
trips 9.2% low) lands 5.2% under the target, outside the ±5% that the transistor rows hold without
mismatch.

## Coarse bands

The band bank puts three binary bits of MIM across the tank. Each bit is 1, 2 or 4 units of a 60 fF
MIM from each tank node to an hv nMOS switch that sits at the differential virtual ground. BANDk
high turns bit k's switch off, which leaves only the MIM in series with the switch nodes' own
capacitance on the tank, so the band number rises with frequency. The switch gates are driven by an
inverter on VDDA from each BAND pin, and the switch nodes are biased from the BAND pin itself
through 50 kΩ, at VSS while the switch is on and at VDDD while it is off. Band 1 is the default
band. It centres on 5.475 GHz at tt and holds every locked row, and every bench and the model run
in it unless a run names another band.

Every band at each corner, from the model at the band's own calibrated code, VTUNE from 0.15 V to
VDDA − 0.15 V (CI run on commit ad3b37d). Kvco is the band's span over that range, in MHz/V.

| band | BAND[2:0] | tt (GHz) | Kvco tt | code tt | slow (GHz) | Kvco slow | code slow | fast, 85 C (GHz) | Kvco fast | code fast |
|---|---|---|---|---|---|---|---|---|---|---|
| 7 | 111 | 5.823 to 6.100 | 252 | 9 | 5.662 to 5.894 | 233 | 16 | 6.000 to 6.329 | 274 | 2 |
| 6 | 110 | 5.738 to 6.000 | 238 | 11 | 5.576 to 5.795 | 219 | 19 | 5.918 to 6.230 | 260 | 4 |
| 5 | 101 | 5.654 to 5.902 | 225 | 13 | 5.492 to 5.698 | 207 | 22 | 5.837 to 6.133 | 247 | 6 |
| 4 | 100 | 5.579 to 5.813 | 214 | 15 | 5.416 to 5.612 | 196 | 25 | 5.763 to 6.044 | 235 | 7 |
| 3 | 011 | 5.503 to 5.725 | 202 | 18 | 5.341 to 5.526 | 184 | 29 | 5.688 to 5.955 | 222 | 9 |
| 2 | 010 | 5.438 to 5.649 | 191 | 21 | 5.276 to 5.450 | 174 | 33 | 5.623 to 5.878 | 212 | 11 |
| 1 (default) | 001 | 5.373 to 5.573 | 181 | 23 | 5.215 to 5.380 | 165 | 38 | 5.560 to 5.802 | 201 | 13 |
| 0 | 000 | 5.319 to 5.508 | 172 | 27 | 5.163 to 5.318 | 156 | 43 | 5.502 to 5.733 | 192 | 15 |

Together the bands cover 5.319 to 6.100 GHz at tt, 5.163 to 5.894 GHz at slow and 5.502 to
6.329 GHz at fast, with neighbouring bands overlapping by at least 59% of the narrower one. The
Leeson estimate of every band lies between −123.2 and −121.9 dBc/Hz at 6 MHz, worst at fast.
doc/bands.md holds the same table with each band's steepest Kvco and phase noise, typed out by
doc/band_table.py.

Two targets of the band plan are not met and stand in signoff/pending with three recorded
attempts each. The union's low end misses 5.15 GHz at every corner, because the lowest band must
still calibrate at slow, where it sits about 6.5% below fast and the core stops oscillating near
5.05 GHz. The top band's Kvco passes 250 MHz/V at tt (252) and at fast (274, and 260 in band 6),
because its span grows with the cube of its frequency.

The transistor checks of the bands:

| check | figure | run |
|---|---|---|
| calibrate in the default band 1 | tt: code 22, 5.378 to 5.571 GHz, 6.56 mA; slow: code 37, 5.223 to 5.384 GHz, 6.83 mA | CI on ad3b37d |
| calibrate in the lowest band 0 at slow | code 42, swing −2.35%, 5.170 to 5.324 GHz, 7.19 mA, peak VCE 1.127 V, base-collector forward 0.333 V | `make band-calibrate`, signoff sim on 485f894 |
| calibrate in the highest band 7 at slow | code 14, swing −0.68%, 5.669 to 5.891 GHz, 5.12 mA, peak VCE 1.237 V | `make band-calibrate`, signoff sim on 485f894 |
| model's search in the lowest band 0 at slow, 16 mismatch samples | codes 40 to 49 (43 without mismatch), highest in sample 12, within the calibrated_code window of 2 to 61 | `make band-samples`, signoff sim on ad3b37d |
| model's search in the highest band 7 at slow, 16 mismatch samples | codes 14 to 17 (15 without mismatch), lowest in sample 5 | `make band-samples`, signoff sim on ad3b37d |
| model against a kicked transient, band 7 at tt | 5.9185 GHz in the transient, model −0.11%; crest 318 mV, model −10.3% | CI on ad3b37d |
| model against a kicked transient, band 0 at tt | 5.3856 GHz in the transient, model −0.11%; crest 300 mV, model −4.4% | CI on ad3b37d |
| band step while oscillating at code 32, tt | 384 mV in band 1, 345 mV after the step to band 0, 565 mV after the step to band 7 | CI on ad3b37d |

The wider range costs no current in the default band. With the inductor raised from 1.2 to
1.341 nH to pay for the bank's loss, calibrate at tt draws 6.56 mA against 6.93 mA before the
bank. Across the bands at slow the calibrated macro draws 5.12 mA in band 7 and 7.19 mA in band 0.

The bank alone (band_bank, per side at 5.5 GHz, CI run on commit ad3b37d):

| figure | tt | slow | fast |
|---|---|---|---|
| step of bit 0, 1, 2 (fF) | 39.3, 80.3, 162.1 | 44.0, 89.8, 181.2 | 34.6, 70.7, 142.7 |
| every bit off, every bit on (fF) | 132.2, 413.9 | 138.6, 453.5 | 125.6, 373.5 |
| binary weights of bits 1 and 2 | 2.042, 4.122 | 2.040, 4.118 | 2.044, 4.128 |
| Q of each bit when on | 20.4 | 16.5 | 23.0 |
| static current | 0.15 nA | 1.4 pA | 9.8 nA |

![coarse bands, model tuning curves](band_tuning.png)

The plot shows every band's model tuning curve at tt, slow and fast at the band's code, drawn by
`make plots` from the CI run on commit ad3b37d.

## Calibrated code at each corner

| corner | transistors (calibrate) | model (model bench) |
|---|---|---|
| tt | 22 | 23 |
| slow | 37 | 38 |
| fast | 14 at 50 °C, 14 at −20 °C | 13 at 85 °C, from the compressed two-port alone |

The transistor codes are from the calibrate bench on the extracted core in the default band, in the
CI run on commit ad3b37d. The model's code comes from its own search on its swing-against-code
curve, fitted to a kicked transient at the same corner. At fast, where no transient can run at
85 °C, the model's code comes from the compressed two-port alone, which reads about four to seven
codes below the fitted curve at tt and slow (19 and 31 there).

## Supply current by block

The split below is taken at tt at calibrate's code 22 with VTUNE at VDDA/2 and DETEN low, as after
the search, while the macro oscillates in the default band. The bench `supply_split` runs a copy of
the top level with a 0 V source in series with each block's supply and return pins, typed out by
benches/supply_split_top.py, and it reads the last 40 ns of a 200 ns run that starts with a current
kick across the tank. It was run by hand with `make supply-split` (`signoff sim signoff/vco.toml
supply_split --corner tt`) on 2026-12-26, on the circuit of commit ad3b37d, in 1.3 min on one thread.
The source is extracted.

| block | what the current feeds | from | mA |
|---|---|---|---|
| core | Q1 collectors, both sides, through Rct | VDDA | 4.351 |
| loop feeds | hv pMOS feeds of B and Q3, carrying Q2, Q3 and the base current of Q1 | VDDA | 0.207 |
| peak detector | off with DETEN low, under 1 nA | VDDA, VDDD | 0.000 |
| comparator | idle after the search, under 1 nA | VDDA, VDDD | 0.000 |
| band bank | static, under 1 nA | VDDA, VDDD, BAND | 0.000 |
| output buffer | tail current through the 50 Ω pull-ups | VDDA | 1.933 |
| bias | mirror references, VBUF (with the buffer's base current), VCM divider | VDDA | 0.051 |
| IREF | the reference current itself, drawn from VDDA by the bench's source | VDDA | 0.020 |
| total | | VDDA and VDDD | 6.562 |

The blocks add up to the supplies within 1 nA. The tail DAC draws nothing from a supply. It carries
4.394 mA to VSS, the emitter current of both Q1 plus about 20 µA from each Q3. The buffer's tail
carries 1.936 mA, which is the pull-up current plus its base current through VBUF.

The total agrees with calibrate's 6.559 mA at tt in the CI run on ad3b37d within 0.05%, and the
swing reads 294.4 mV a side here against 294.6 mV in calibrate. Before the band bank the macro drew
6.93 mA at tt at code 26. The larger inductor raises the tank's resistance more than the bank's
loss costs in the default band, so the core now needs 0.37 mA less.

## Tuning curve

![tuning curve at tt, slow and fast](tuning_curve.png)

The plot shows the model's frequency against VTUNE at tt, slow and fast, with the transistors' band
ends from calibrate at 0.15 V and VDDA − 0.15 V marked (fast at 50 °C). It is drawn by
`make plots` (doc/datasheet_plots.py) from the figures that the model and calibrate benches printed
in the CI run on commit ad3b37d, the fast points from its `signoff/vco_fast.toml` run, all in the
default band 1.

## Phase noise

![Leeson estimate at the worst corner](phase_noise.png)

The plot shows the Leeson estimate (model) from 100 kHz to 100 MHz offset at the worst corner's
worst VTUNE point, with the CCNF loop closed and opened, and the limit of −116 dBc/Hz at 6 MHz. The
parameters (loaded Q, tank power, noise factor, flicker corner) are those that the model prints for
that point, in the CI run on commit ad3b37d. ngspice has no periodic noise analysis, so the figure is a Leeson estimate built from
.noise and not a simulated phase noise. The opened curve takes the flicker corner that reproduces
the model's open-loop figure at 6 MHz. The plot is drawn by `make plots`.

## Not covered

- The fast corner's transient figures at 85 °C (calibration, swing, peak VCE, span, start-up, loop
  margin and settling) are not run, because of the kit issue above. They stand in signoff/pending
  as tool rows, with the 50 °C figures above in their place.
- The supply split holds no mismatch and runs at tt alone.
- The output buffer's swing has been simulated at the slow corner alone, before this step.
- The detector's trip under mismatch is known only from the model's 16 samples at slow.
- The bands other than the default run on transistors only in calibrate at slow (lowest and highest
  band, by hand), in the two kicked transients of the model at tt and in band_step. Every other
  figure of a non-default band comes from the model, whose swing there is the describing function
  scaled by the default band's ratio, and whose detector trip is the default band's.
- The search from a supply ramp, the trial settling, the detector's own benches and the corner
  crossings were last run before the band bank.
