flume_rx array_dark: dark victim beside three running aggressors
.include parts/rig.spice
.param clock_delay=10n
.param clock_stop=960n
.param sleep1=0 sleep2=0 sleep3=0 sleep4=0
.include parts/rig4.spice
.include parts/light_eye_phase32.spice
.include parts/light_eye_phase64.spice
.include parts/light_eye_phase96.spice

* the victim's junction is left without a source
xlight1 junction1 inb1 light_eye_phase32
xlight3 junction3 inb3 light_eye_phase64
xlight4 junction4 inb4 light_eye_phase96

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp2) v(outn2)
tran 100p 960n
wrdata array_dark.dat v(outp2) v(outn2)
.endc
.end
