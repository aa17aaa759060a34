flume_rx array_eye: victim eye with three aggressors on other PRBS7 phases, and the array's active power
.include parts/rig.spice
.param clock_delay=10n
.param clock_stop=960n
.param sleep1=0 sleep2=0 sleep3=0 sleep4=0
.include parts/rig4.spice
.include parts/light_eye.spice
.include parts/light_eye_phase32.spice
.include parts/light_eye_phase64.spice
.include parts/light_eye_phase96.spice

* victim on channel 2, between the aggressors
xlight1 junction1 inb1 light_eye_phase32
xlight2 junction2 inb2 light_eye
xlight3 junction3 inb3 light_eye_phase64
xlight4 junction4 inb4 light_eye_phase96

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp2) v(outn2) v(outp1) v(outn1) v(board) i(vdd)
tran 100p 960n
meas tran idd_avg avg i(vdd) from=300n to=935n
meas tran vdd_avg avg v(board) from=300n to=935n
let power_mw = -idd_avg*vdd_avg*1000
print power_mw
wrdata array_eye.dat v(outp2) v(outn2)
wrdata array_aggressor.dat v(outp1) v(outn1)
.endc
.end
