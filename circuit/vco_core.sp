* vco_core: common-base Colpitts pair, a CCNF loop a side
.subckt vco_core TP TN CT EP EN LSP LFP LSN LFN PB VDDA VSS
XSP TP EP LSP LFP PB VDDA VSS vco_core_side
XSN TN EN LSN LFN PB VDDA VSS vco_core_side

* centre tap: damps the common mode and drops the collectors by about 0.2 V
XRCT VDDA CT VSS rppd w=20u l=3.7u b=0    ; 52 ohm, Rct*I_core 0.23 V at 4.4 mA keeps peak VCE under 1.5 V at fast and cold
.ends vco_core

* One side. Q1 hands its power to the tank at the collector C. The loop senses the average of E
* (the DAC current times its resistance) through Rq/Cq, shifts it by Q3 and returns it to the
* base through Q2.
.subckt vco_core_side C E LS LF PB VDDA VSS

* oscillator
XQ1 C B E VSS npn13G2 Nx=8                  ; Nx 8 for 2.2 mA: at Nx 4 the net conductance at slow was only -0.2 mS
XC1 C E cap_cmim w=23u l=23u                 ; with C2: the feedback ratio, and with the varactor the band centre
XC2 E VSS cap_cmim w=37.4u l=37.4u

* base: RF ground and the loop's dominant pole
XCB B VSS cap_cmim w=51.6u l=51.6u
XPB B PB VDDA VDDA sg13_hv_pmos w=45u l=1u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u

* loop amplifier
XQ2 B LF Q2E VSS npn13G2 Nx=1
XR2 Q2E VSS VSS rppd w=1u l=3.6u b=0
XCF LF VSS cap_cmim w=11.5u l=11.5u

* level shift: Q3 at four times Q2's area, fed 20 uA
XPF LS PB VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XQ3 LS LS EQ VSS npn13G2 Nx=4

* RF filter ahead of Q3, corner near 80 MHz, so that Q3 never rectifies the swing on E
XRQ E EQ VSS rppd w=1u l=3.6u b=0
XCQ EQ VSS cap_cmim w=36.5u l=36.5u
.ends vco_core_side
