* filcoil_lna model in the top level's pinout

* The Verilog-A model in place of the transistors, so the benches run it
* unchanged. Its parameters were fitted with the package in the block runs,
* so its ground is the board's and the pads' bond wires stay idle. The model
* carries no bias, so the reference pin takes a resistor to close its DC path.
.subckt filcoil_lna rfin rfout tank iref vdd vss_input vss_buffer vss_bias
nmodel rfin rfout tank 0 filcoil_lna_fit
vbias_pad vss_bias 0 0
rreference iref 0 10k noisy=0
.ends filcoil_lna
