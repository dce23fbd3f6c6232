* nfet_01v8 small-signal characterisation, L = 0.15 um, tt, 27 C

* Run this deck from a folder whose .spiceinit sets ngbehavior=hsa, as the
* kit's own spinit does. Without it the model bin follows the total width
* instead of the finger width and every value changes.
* filcoil/characterise.py writes that file before each run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* set the vgs sweep, vds follows vgs
.csparam vgs_start = 0.35
.csparam vgs_stop = 0.9
.csparam vgs_step = 0.005

* set the small-signal frequencies
.csparam cap_freq = 1e7
.csparam noise_freq = 2.44e9

* place 180 fingers of 2.1 um, junctions from the strip rule
* python -m filcoil.characterise sets this line to each fingering it runs.
xdut d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=378 nf=180 ad=54.81 as=55.419 pd=52.2 ps=56.98

* hold every terminal with a source
vg g 0 dc 0.35 ac 0
vd d 0 dc 0.35 ac 0
vs s 0 dc 0 ac 0
vb b 0 dc 0 ac 0

* copy the drain current to a noiseless 1 V/A output
hcopy sense 0 vd 1

.control
set num_threads=1
set numdgt=10
let omega = 2*pi*cap_freq
let npoint = floor((vgs_stop - vgs_start)/vgs_step + 0.5) + 1

* write one block of "name = value" lines per bias point, opened by vgs
echo "* nfet_01v8_char.sp results" > nfet_01v8_char.txt
print line npoint >> nfet_01v8_char.txt

let k = 0
while k < npoint
  * set the bias point
  let vgs = vgs_start + k*vgs_step
  alter vg dc = $&vgs
  alter vd dc = $&vgs
  print line vgs >> nfet_01v8_char.txt

  * record the operating-point capacitances, overlaps and junctions included
  op
  let id = -i(vd)
  let op_cgs = @m.xdut.msky130_fd_pr__nfet_01v8[cgso] - @m.xdut.msky130_fd_pr__nfet_01v8[cgs]
  let op_cgd = @m.xdut.msky130_fd_pr__nfet_01v8[cgdo] - @m.xdut.msky130_fd_pr__nfet_01v8[cgd]
  let op_cgb = @m.xdut.msky130_fd_pr__nfet_01v8[cgbo] - @m.xdut.msky130_fd_pr__nfet_01v8[cgb]
  let op_csb = @m.xdut.msky130_fd_pr__nfet_01v8[capbs] - @m.xdut.msky130_fd_pr__nfet_01v8[cbs]
  let op_cdb = @m.xdut.msky130_fd_pr__nfet_01v8[capbd] - @m.xdut.msky130_fd_pr__nfet_01v8[cbd]
  print line id op_cgs op_cgd op_cgb op_csb op_cdb >> nfet_01v8_char.txt

  * drive the gate
  alter vg acmag = 1
  ac lin 1 $&cap_freq $&cap_freq
  let gm = real(-i(vd))
  print line gm >> nfet_01v8_char.txt
  alter vg acmag = 0

  * drive the source
  alter vs acmag = 1
  ac lin 1 $&cap_freq $&cap_freq
  let cgs = -imag(-i(vg))/omega
  let csb = -imag(-i(vb))/omega
  print line cgs csb >> nfet_01v8_char.txt
  alter vs acmag = 0

  * drive the drain
  alter vd acmag = 1
  ac lin 1 $&cap_freq $&cap_freq
  let gds = real(-i(vd))
  let cgd = -imag(-i(vg))/omega
  let cdb = -imag(-i(vb))/omega
  print line gds cgd cdb >> nfet_01v8_char.txt
  alter vd acmag = 0

  * drive the bulk
  alter vb acmag = 1
  ac lin 1 $&cap_freq $&cap_freq
  let gmb = real(-i(vd))
  let cgb = -imag(-i(vg))/omega
  print line gmb cgb >> nfet_01v8_char.txt
  alter vb acmag = 0

  * take the drain noise current with every terminal held
  noise v(sense) vg lin 1 $&noise_freq $&noise_freq
  let sid = onoise_spectrum^2
  print line sid >> nfet_01v8_char.txt

  * free the analysis plots
  destroy all
  let k = k + 1
end
echo "* end" >> nfet_01v8_char.txt
.endc

.end
