* The cells of bench trim
* tusmix_bias, extracted by Magic
.subckt tusmix_bias VBIAS VSS
.ends
