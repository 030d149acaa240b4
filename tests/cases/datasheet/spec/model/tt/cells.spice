* The cells of bench model
* tusmix_bias, extracted by Magic
.subckt tusmix_bias VBIAS VSS
.ends
