* band_bank: three binary bits of switched MIM across the tank, BAND high takes capacitance out

.subckt band_bank TP TN BAND2 BAND1 BAND0 VDDA VDDD VSS
XB0 TP TN BAND0 VDDA VSS band_bank_bit1
XB1 TP TN BAND1 VDDA VSS band_bank_bit2
XB2 TP TN BAND2 VDDA VSS band_bank_bit4
.ends band_bank

* Gate drive: an inverter on VDDA, driven from VDDD logic, so the switch is on while BAND is low.
* Its pMOS sees VDDD - VDDA, at most 0.42 V below its source, while BAND is high, which leaves it in
* subthreshold. It is sized to charge bit 2's gate in about 10 ns, so that a band step does not
* leave a bit half on, and its leakage stays at nA.
.subckt band_bank_drive BAND G VDDA VSS
XMN G BAND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP G BAND VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 as=1.93p ad=1.93p ps=12.8u pd=12.8u
.ends band_bank_drive

* One unit: a MIM from each tank pin to the switch nodes, repeated for the binary weights
.subckt band_bank_unit TP TN A B
XCA TP A cap_cmim w=6.24u l=6.24u    ; about 60 fF: a band step is a third of the varactor's range, so that only one band lies below the default
XCB TN B cap_cmim w=6.24u l=6.24u
.ends band_bank_unit

* A bit: its units, the switch at the differential virtual ground, and the switch nodes pulled to
* BAND itself, so that they sit at VSS while the switch is on and are lifted to VDDD while it is
* off, where the reverse-biased junctions load the off bit least.
.subckt band_bank_bit1 TP TN BAND VDDA VSS
XDRV BAND G VDDA VSS band_bank_drive
XU1 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=70u l=0.45u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u    ; 48 ohm at tt, on Q near 20 at 5.5 GHz: a wider switch leaves more of the off unit on the tank
XRA A BAND VSS rhigh w=0.5u l=20u b=0    ; about 50 k, beside 0.8 k of node reactance
XRB B BAND VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit1

.subckt band_bank_bit2 TP TN BAND VDDA VSS
XDRV BAND G VDDA VSS band_bank_drive
XU1 TP TN A B band_bank_unit
XU2 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=140u l=0.45u ng=15 as=28p ad=28p ps=155.3u pd=155.3u
XRA A BAND VSS rhigh w=0.5u l=20u b=0
XRB B BAND VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit2

.subckt band_bank_bit4 TP TN BAND VDDA VSS
XDRV BAND G VDDA VSS band_bank_drive
XU1 TP TN A B band_bank_unit
XU2 TP TN A B band_bank_unit
XU3 TP TN A B band_bank_unit
XU4 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=280u l=0.45u ng=29 as=54.6p ad=54.6p ps=301u pd=301u
XRA A BAND VSS rhigh w=0.5u l=20u b=0
XRB B BAND VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit4
