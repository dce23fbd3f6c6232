* coil family lumped model

* Q_L = (23.8 nH - L)/4.6 nH at 2.44 GHz sets the series resistance.
* 1.533e10 rad/s is 2 pi times 2.44 GHz.
* The resistance is taken as frequency-independent, which holds near the
* design frequency only. tc1 is aluminium's, about the default tnom of 27 C.
* The coils are top metal, so their resistance follows the kit's met5 sheet
* resistance at the corner, rm5 from the res/cap include over its typical
* 0.0285 ohm/sq (x0.82 at res low, x1.18 at res high).
* Substrate capacitance is 40 fF per nH at each end, an area estimate
* for a top-metal spiral.
.subckt coil a b sub l=1n
.param q_l = {(23.8n - l)/4.6n}
.param metal_corner = {rm5/0.0285}
.param r_series = {1.53309721e10*l/q_l*metal_corner}
.param c_end = {40f*l/1n}

rs a mid r={r_series} tc1=3.9e-3
ls mid b {l}
ca a sub {c_end}
cb b sub {c_end}
.ends coil
