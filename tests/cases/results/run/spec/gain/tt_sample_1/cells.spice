* The cells of bench gain
* lna_core, extracted by Magic
.subckt lna_core rf gate src out vcas vss
.ends lna_core
