flume_rx model forward: open-loop transimpedance, limiter sweep and loop transconductance
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../parts/rig.spice
.include ../parts/common.spice

* the receiver's blocks, wired as in the top level but for the loop break and the sense sources
xbias vdd 0 ibias pd nb nbs nbt pb vbcg vhold bias
xtia vdd 0 ina inb tiaa tiab vbcg nbt vhold pd tia
xma vdd 0 tiab tiaa map man nb ma
xbuf vdd 0 map man outp outn nbs pd buf
xlpf 0 outp outn filtp filtn fast partial lpf
xgm vdd 0 gatep gaten returna returnb pb gm
vreturna returna ina 0
vreturnb returnb inb 0
cwtiaa tiaa 0 20f
cwtiab tiab 0 20f
cwmap map 0 20f
cwman man 0 20f
cwoutp outp 0 30f
cwoutn outn 0 30f
cwfiltp filtp 0 30f
cwfiltn filtn 0 30f

* loop break: the gates follow the filter for the operating point, then hold its level
egatep gatep holdp filtp 0 1
vholdp holdp 0 dc 0
egaten gaten holdn filtn 0 1
vholdn holdn 0 dc 0

vfast fast 0 0
vpartial partial 0 0
vpdin pd 0 0

* photocurrent through a sense source, and test currents at each input
vsense junction sensed 0
iph sensed inb dc 15u ac 1
itesta 0 ina dc 0
itestb 0 inb dc 0

* The sweep is static, so the 10 nF passes none of the photocurrent to ina. This source draws
* from ina the share that the capacitor carries at the bit rate, so the sweep spans the eye's swing.
fshare ina 0 vsense 0
ishare 0 ina dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, loop closed, dark and lit
alter fshare gain=0
alter iph dc=0
op
let offset_dark_mv = 1000*(v(outp)-v(outn))
print offset_dark_mv
alter iph dc=15u
op
let offset_lit_mv = 1000*(v(outp)-v(outn))
print offset_lit_mv
let level_p = v(filtp)
let level_n = v(filtn)
set level_p = $&level_p
set level_n = $&level_n

* open the loop at that level
alter egatep gain=0
alter egaten gain=0
alter vholdp dc=$level_p
alter vholdn dc=$level_n
op
let offset_open_mv = 1000*(v(outp)-v(outn))
print offset_open_mv

* photocurrent, then each input alone
ac dec 20 1 10g
let real_d = real(v(outp)-v(outn))
let imag_d = imag(v(outp)-v(outn))
wrdata forward_light.dat real_d imag_d
let at_mid = real_d[140]
set light_real = $&at_mid
let at_mid = imag_d[140]
set light_imag = $&at_mid
alter @iph[acmag]=0
alter @itestb[acmag]=1
ac dec 20 1 10g
let real_d = real(v(outp)-v(outn))
let imag_d = imag(v(outp)-v(outn))
wrdata forward_inb.dat real_d imag_d
let at_mid = real_d[140]
set inb_real = $&at_mid
let at_mid = imag_d[140]
set inb_imag = $&at_mid
alter @itestb[acmag]=0
alter @itesta[acmag]=1
ac dec 20 1 10g
let real_d = real(v(outp)-v(outn))
let imag_d = imag(v(outp)-v(outn))
wrdata forward_ina.dat real_d imag_d
let at_low = mag(real_d[0]+j(imag_d[0]))
set ina_low = $&at_low
alter @itesta[acmag]=0

* transconductance and gate load at the operating point, gates driven differentially
alter @vholdp[acmag]=0.5
alter @vholdn[acmag]=0.5
alter @vholdn[acphase]=180
ac lin 1 10 10
let gm_us = 1e6*real((i(vreturna)-i(vreturnb))/(v(gatep)-v(gaten)))
let loop_gain_direct = -real((v(outp)-v(outn))/(v(gatep)-v(gaten)))
let gate_pf = -1e12*imag(i(vholdp)/v(gatep))/(2*pi*10)
print gm_us loop_gain_direct gate_pf
alter @vholdp[acmag]=0
alter @vholdn[acmag]=0

* share of the photocurrent that enters the tia at ina at 10 MHz (index 140), against ina's own gain at 1 Hz
let share = mag( $light_real - $inb_real + j( $light_imag - $inb_imag ) )/$ina_low
print share
set share_value = $&share
let centre = share*15u
set centre_value = $&centre

* limiter sweep, loop still open, over the swing of peaks up to 2 mA about the 15 uA level: every 2.5 uA
* within 100 uA of that level, where the slope and the compression at 0 and 30 uA are read, and every
* 25 uA in the reach beyond. The kit's HSPICE compatibility solves each point of a dc sweep from scratch,
* about a second a point with every block extracted, so the reach is coarse; the fit weighs each point
* by the current it stands for.
alter fshare gain=$share_value
alter ishare dc=$centre_value
* every point starts from gmin stepping, where a first plain Newton run would fail anyway
option noopiter
dc iph -985u -85u 25u
let output = v(outp)-v(outn)
wrdata forward_sweep_low.dat output
dc iph -85u 115u 2.5u
let output = v(outp)-v(outn)
wrdata forward_sweep_centre.dat output
dc iph 115u 1015u 25u
let output = v(outp)-v(outn)
wrdata forward_sweep_high.dat output
.endc
.end
