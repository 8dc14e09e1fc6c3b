* BAND[2:0] from the logic's rail through 1 k, as the controller drives them, for the band set by
* the deck's parameter band (or a row's)
.param band_bit2={floor(band/4)} band_bit1={floor(band/2)-2*floor(band/4)} band_bit0={band-2*floor(band/2)}
EBAND2 band2_src 0 vddd 0 {band_bit2}
EBAND1 band1_src 0 vddd 0 {band_bit1}
EBAND0 band0_src 0 vddd 0 {band_bit0}
RBAND2 band2_src band2 1k
RBAND1 band1_src band1 1k
RBAND0 band0_src band0 1k
