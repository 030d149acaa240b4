* The cells of bench mixer
* tusmix_core, extracted by Magic
.subckt tusmix_core VLOAD IFN RFB LO VBRF VBBL VCAS VSS
.ends
* tusmix_ifbuf
.subckt tusmix_ifbuf VLOAD IFN VBEF FCB IF VSS
.ends
