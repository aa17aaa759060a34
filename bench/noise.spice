flume_rx noise: input-referred noise current to 400 MHz
.include parts/rig.spice
.include parts/common.spice
.include ../netlist/flume_rx.spice

* analog core with the sequencer idle
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rfast fast 0 1k
rpartial partial 0 1k
vpdin pd 0 0
iph junction inb dc 15u ac 1

* The kit's res_high_po is silent in .noise, so each poly resistor of the signal path gets its
* thermal noise here: a plain resistor of the same value, shorted by a 0 V source, whose noise
* current an F source copies across the poly resistor. Replicas at 1 V give each value at the corner.
vone one 0 1
xreptia one reptia 0 sky130_fd_pr__res_high_po w=2.85 l=16.3
vreptia reptia 0 0
xrepfirst one repfirst 0 sky130_fd_pr__res_high_po w=2.85 l=2.24
vrepfirst repfirst 0 0
xrepsecond one repsecond 0 sky130_fd_pr__res_high_po w=2.85 l=4.0
vrepsecond repsecond 0 0
xrepfilter one repfilter 0 sky130_fd_pr__res_high_po w=0.35 l=100
vrepfilter repfilter 0 0

* tia loads
rntiaa ntiaa 0 1k
vntiaa ntiaa 0 0
fntiaa vdd xdut.tiaa vntiaa 1
rntiab ntiab 0 1k
vntiab ntiab 0 0
fntiab vdd xdut.tiab vntiab 1

* main amplifier loads
rnfirstp nfirstp 0 1k
vnfirstp nfirstp 0 0
fnfirstp vdd xdut.xma.d1p vnfirstp 1
rnfirstn nfirstn 0 1k
vnfirstn nfirstn 0 0
fnfirstn vdd xdut.xma.d1n vnfirstn 1
rnsecondp nsecondp 0 1k
vnsecondp nsecondp 0 0
fnsecondp vdd xdut.map vnsecondp 1
rnsecondn nsecondn 0 1k
vnsecondn nsecondn 0 0
fnsecondn vdd xdut.man vnsecondn 1

* filter resistors, 100 segments each
rnfilterp nfilterp 0 1k
vnfilterp nfilterp 0 0
fnfilterp outp xdut.filtp vnfilterp 1
rnfiltern nfiltern 0 1k
vnfiltern nfiltern 0 0
fnfiltern outn xdut.filtn vnfiltern 1

.control
op
let r_tia = 1/abs(i(vreptia))
let r_first = 1/abs(i(vrepfirst))
let r_second = 1/abs(i(vrepsecond))
let r_filter = 100/abs(i(vrepfilter))
print r_tia r_first r_second r_filter
alter rntiaa = $&r_tia
alter rntiab = $&r_tia
alter rnfirstp = $&r_first
alter rnfirstn = $&r_first
alter rnsecondp = $&r_second
alter rnsecondn = $&r_second
alter rnfilterp = $&r_filter
alter rnfiltern = $&r_filter

ac lin 1 10meg 10meg
let zt_10meg = mag(v(outp)-v(outn))
print zt_10meg

* A summary at every point gives each device's integrated noise, which the post script sorts
* into groups. Its loads_est group is the added sources, estimated as above, and kit_poly is
* whatever the kit's own poly resistors give, so it reads zero only while the kit is silent.
noise v(outp,outn) iph dec 20 10k 400meg 1
setplot noise2
let in_rms_ua = onoise_total/ac1.zt_10meg*1e6
print onoise_total in_rms_ua
let zt_10meg = ac1.zt_10meg
set filetype=ascii
write noise_split.raw

* again with the added sources open, to show what the poly resistors add
alter rntiaa = 1e15
alter rntiab = 1e15
alter rnfirstp = 1e15
alter rnfirstn = 1e15
alter rnsecondp = 1e15
alter rnsecondn = 1e15
alter rnfilterp = 1e15
alter rnfiltern = 1e15
noise v(outp,outn) iph dec 20 10k 400meg
setplot noise4
let in_rms_transistors_ua = onoise_total/ac1.zt_10meg*1e6
let in_rms_poly_ua = sqrt(noise2.in_rms_ua^2-in_rms_transistors_ua^2)
print in_rms_transistors_ua in_rms_poly_ua
.endc
.end
