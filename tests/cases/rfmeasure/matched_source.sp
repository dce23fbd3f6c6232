Noiseless matched source into its load
vsrc1 src1 0 dc 0 ac 1
rsrc1 src1 p1 50 noisy=0
rload p1 0 50 noisy=0

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p1) vsrc1 lin 1 2.44G 2.44G
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
