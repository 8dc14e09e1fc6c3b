* band_bank: three binary bits of switched MIM across the tank, BAND high adds capacitance

.subckt band_bank TP TN BAND2 BAND1 BAND0 VDDA VDDD VSS
XB0 TP TN BAND0 VDDA VDDD VSS band_bank_bit1
XB1 TP TN BAND1 VDDA VDDD VSS band_bank_bit2
XB2 TP TN BAND2 VDDA VDDD VSS band_bank_bit4
.ends band_bank

* Gate drive for one bit. G follows BAND on VDDA and NG is its complement, the bias of the switch
* nodes. MN2's gate sits at VDDD and its source on the pin, so BAND low pulls G down through it
* and BAND high leaves it off; the shifter needs no inverter and draws no static current.
.subckt band_bank_shift BAND G NG VDDA VDDD VSS
XMN1 NG BAND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 0.3 V overdrive at slow must beat MP1
XMN2 G VDDD BAND VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 NG G VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 G NG VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends band_bank_shift

* One unit: a MIM from each tank pin to the switch nodes, repeated for the binary weights
.subckt band_bank_unit TP TN A B
XCA TP A cap_cmim w=7.07u l=7.07u    ; 80 fF: one band step is about 60% of the varactor's, so neighbouring bands overlap
XCB TN B cap_cmim w=7.07u l=7.07u
.ends band_bank_unit

* A bit: its units, the switch at the differential virtual ground, and the switch nodes pulled to
* NG, so that they sit at VSS while it is on and are lifted to VDDA while it is off, where the
* reverse-biased junctions load the off bit least.
.subckt band_bank_bit1 TP TN BAND VDDA VDDD VSS
XSH BAND G NG VDDA VDDD VSS band_bank_shift
XU1 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=90u l=0.45u ng=9 as=19p ad=19p ps=103.8u pd=103.8u    ; 42 ohm, on Q near 25 at 5.5 GHz: a wider switch leaves more of the off unit on the tank
XRA A NG VSS rhigh w=0.5u l=20u b=0    ; about 50 k, beside 0.8 k of node reactance
XRB B NG VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit1

.subckt band_bank_bit2 TP TN BAND VDDA VDDD VSS
XSH BAND G NG VDDA VDDD VSS band_bank_shift
XU1 TP TN A B band_bank_unit
XU2 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=180u l=0.45u ng=18 as=36.1p ad=36.1p ps=197.2u pd=197.2u
XRA A NG VSS rhigh w=0.5u l=20u b=0
XRB B NG VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit2

.subckt band_bank_bit4 TP TN BAND VDDA VDDD VSS
XSH BAND G NG VDDA VDDD VSS band_bank_shift
XU1 TP TN A B band_bank_unit
XU2 TP TN A B band_bank_unit
XU3 TP TN A B band_bank_unit
XU4 TP TN A B band_bank_unit
XSW A G B VSS sg13_hv_nmos w=360u l=0.45u ng=36 as=70.3p ad=70.3p ps=384.1u pd=384.1u
XRA A NG VSS rhigh w=0.5u l=20u b=0
XRB B NG VSS rhigh w=0.5u l=20u b=0
.ends band_bank_bit4
