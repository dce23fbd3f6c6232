* run at tt_sample_1
.include cells.spice
.subckt lna_buffer in out vsink vcas vdd vss
.ends lna_buffer
.end
