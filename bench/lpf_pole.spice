lpf pole: -3 dB frequency from inp to outp with the bypass off
.param vout = 0.55

* buffer outputs at their operating level, through the follower's output resistance
vinp drivep 0 dc {vout} ac 1
vinn driven 0 dc {vout}
rsrcp drivep inp 300
rsrcn driven inn 300

xdut 0 inp inn outp outn fast partial lpf
vfast fast 0 0
vpartial partial 0 0

* next stage: the transconductor's input pair, 576/0.5 a side at 150 uA each
vdd vdd 0 {vdd}
itail vdd tail 300u
vdrain drain 0 0.45
xgp drain outp tail tail sky130_fd_pr__pfet_01v8 w=576 l=0.5 nf=48 ad=83.52 as=83.52 pd=589.92 ps=589.92
xgn drain outn tail tail sky130_fd_pr__pfet_01v8 w=576 l=0.5 nf=48 ad=83.52 as=83.52 pd=589.92 ps=589.92

.control
ac dec 50 10 1meg
let gain_db = vdb(outp) - vdb(outp)[0]
meas ac pole when gain_db=-3 fall=1
let f_pole_khz = pole/1000
print f_pole_khz
.endc
.end
