flume_rx stab: cancellation loop gain, broken at the gm input
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/bias.spice
.include ../netlist/tia.spice
.include ../netlist/ma.spice
.include ../netlist/buf.spice
.include ../netlist/lpf.spice
.include ../netlist/gm.spice

* the receiver's blocks, wired as in the top level but for the injection sources
xbias vdd 0 ibias pd nb nbs nbt pb vbcg vhold bias
xtia vdd 0 ina inb tiaa tiab vbcg nbt vhold pd tia
xma vdd 0 tiab tiaa map man nb ma
xbuf vdd 0 map man outp outn nbs pd buf
xlpf 0 outp outn filtp filtn fast partial lpf
xgm vdd 0 gatep gaten ina inb pb gm
cwtiaa tiaa 0 20f
cwtiab tiab 0 20f
cwmap map 0 20f
cwman man 0 20f
cwoutp outp 0 30f
cwoutn outn 0 30f
cwfiltp filtp 0 30f
cwfiltn filtn 0 30f

* series injection between the filter and the gm gates, which draw no current
vinjp gatep filtp dc 0 ac 0.5
vinjn gaten filtn dc 0 ac 0.5 180
vfast fastsrc 0 0
rfast fastsrc fast 1k
vpartial partialsrc 0 0
rpartial partialsrc partial 1k
vpdin pd 0 0
iph junction inb dc 15u

.control
ac dec 20 1 10g
let loop = -(v(filtp)-v(filtn))/(v(gatep)-v(gaten))
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac gain_1hz find loopmag at=1
let loop_gain_db = 20*log10(gain_1hz)
meas ac unity_normal when loopmag=1 fall=1
meas ac phase_normal find loopphase at=unity_normal
let pm_normal = 180+phase_normal

* partial step of the wake-up
op
let vdd_level = v(vdd)
set vdd_value = $&vdd_level
alter vpartial dc=$vdd_value
ac dec 20 1 10g
let loop = -(v(filtp)-v(filtn))/(v(gatep)-v(gaten))
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac unity_partial when loopmag=1 fall=1
meas ac phase_partial find loopphase at=unity_partial
let pm_partial = 180+phase_partial

* deep step, both switches on
alter vfast dc=$vdd_value
ac dec 20 1 10g
let loop = -(v(filtp)-v(filtn))/(v(gatep)-v(gaten))
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac unity_bypassed when loopmag=1 fall=1
meas ac phase_bypassed find loopphase at=unity_bypassed
let pm_bypassed = 180+phase_bypassed

let pm_normal = ac1.pm_normal
let pm_partial = ac2.pm_partial
let phase_margin_deg = (pm_normal+pm_partial-abs(pm_normal-pm_partial))/2
let phase_margin_deg = (phase_margin_deg+pm_bypassed-abs(phase_margin_deg-pm_bypassed))/2
let loop_gain_db = ac1.loop_gain_db
print loop_gain_db pm_normal pm_partial pm_bypassed phase_margin_deg
.endc
.end
