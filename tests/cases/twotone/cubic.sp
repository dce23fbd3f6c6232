Memoryless cubic two-tone case

* tones, available power per tone P = Vemf^2/(8*50)
.param tone1_hz=2.40g
.param tone2_hz=2.48g
.param tone_dbm=-30
.param tone_emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.csparam tone1_hz={tone1_hz}
.csparam tone2_hz={tone2_hz}
.csparam tone_dbm={tone_dbm}

* two tones in series behind 50 ohm into a matched input
vtone1 src_low 0 dc 0 sin(0 {tone_emf} {tone1_hz})
vtone2 src src_low dc 0 sin(0 {tone_emf} {tone2_hz})
rsource src p1 50
rinput p1 0 50

* Write the cube as a product, because ngspice raises the magnitude of a
* negative base in ^, ** and pow(), which makes an even function.
.param a1=4
.param a3=-100
bcubic p2 0 v={a1}*v(p1) + {a3}*v(p1)*v(p1)*v(p1)
rload p2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
option reltol=1e-6 vntol=1e-9 abstol=1e-15

* record the tones
echo "* iip3_setup.txt, written by the cubic two-tone case" > iip3_setup.txt
print tone1_hz tone2_hz tone_dbm >> iip3_setup.txt

* keep two periods of the 80 MHz tone spacing after 20 ns
tran 5p 45n 20n 1p
linearize v(p1) v(p2)
wrdata iip3_wave.txt v(p1) v(p2)
.endc
.end
