flume_rx array_pd: the array's supply current with every channel in power-down
.include parts/rig.spice
.param clock_delay=10n
.param clock_stop=1u
.param sleep1=1 sleep2=1 sleep3=1 sleep4=1
.include parts/rig4.spice
.include parts/light_eye.spice
.include parts/light_eye_phase32.spice
.include parts/light_eye_phase64.spice
.include parts/light_eye_phase96.spice

xlight1 junction1 inb1 light_eye_phase32
xlight2 junction2 inb2 light_eye
xlight3 junction3 inb3 light_eye_phase64
xlight4 junction4 inb4 light_eye_phase96

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 1n 1u
wrdata array_pd.dat i(vdd)
.endc
.end
