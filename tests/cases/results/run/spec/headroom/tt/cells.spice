* The cells of bench headroom
* lna_core, extracted by Magic
.subckt lna_core rf gate src out vcas vss
.ends lna_core

* lna_buffer
.subckt lna_buffer in out vsink vcas vdd vss
.ends lna_buffer
