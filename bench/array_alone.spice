flume_rx array_alone: victim eye with the aggressors lit at a constant 15 uA
.include parts/rig.spice
.param clock_delay=10n
.param clock_stop=960n
.param sleep1=0 sleep2=0 sleep3=0 sleep4=0
.include parts/rig4.spice
.include parts/light_eye.spice

xlight2 junction2 inb2 light_eye
ilight1 junction1 inb1 dc 15u
ilight3 junction3 inb3 dc 15u
ilight4 junction4 inb4 dc 15u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp2) v(outn2)
tran 100p 960n
wrdata array_alone.dat v(outp2) v(outn2)
.endc
.end
