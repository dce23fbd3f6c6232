* Two-port bench for rfmeasure cases

* Port 1 and port 2, 50 ohm, noiseless
vsrc1 src1 0 dc 0 ac 1
rsrc1 src1 s1 50 noisy=0
vprobe1 s1 p1 dc 0
vprobe2 s2 p2 dc 0
rsrc2 src2 s2 50 noisy=0
vsrc2 src2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drive port 1
ac dec 50 0.1G 10G
wrdata sparam_drive1_log.txt v(p1) i(vprobe1) v(p2) i(vprobe2)
ac lin 168 2.4G 2.4835G
wrdata sparam_drive1_band.txt v(p1) i(vprobe1) v(p2) i(vprobe2)

* Drive port 2
alter vsrc1 acmag = 0
alter vsrc2 acmag = 1
ac dec 50 0.1G 10G
wrdata sparam_drive2_log.txt v(p1) i(vprobe1) v(p2) i(vprobe2)
ac lin 168 2.4G 2.4835G
wrdata sparam_drive2_band.txt v(p1) i(vprobe1) v(p2) i(vprobe2)

* Refer noise to the port 1 source
alter vsrc1 acmag = 1
alter vsrc2 acmag = 0
noise v(p2) vsrc1 lin 1 2.44G 2.44G

* Write the spectrum from the current plot. Its name (noise1, noise5) depends on the plots made before.
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
