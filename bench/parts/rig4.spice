* the four-channel array on its package, each channel with the single macro's photodiode and next stage,
* every sequencer extracted and idle at the start, one 25 MHz clock from clock_delay to clock_stop;
* the deck sets clock_delay, clock_stop and sleep1 to sleep4, and connects each channel's light
.include ../../netlist/refshare.spice
.include ../../netlist/flume_rx.spice
.include ../../netlist/flume_rx4.spice
.include ../../build/seq/seq_ic_array.spice
.include package.spice

xdut vdd vss ina1 inb1 outp1 outn1 pd1 ina2 inb2 outp2 outn2 pd2 ina3 inb3 outp3 outn3 pd3
+ ina4 inb4 outp4 outn4 pd4 ibias clk flume_rx4

* supply through the package; the reference and the next stages have rails of their own
vdd board 0 {vdd}
xpackage board 0 vdd vss package
vnext rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail refout ref_mirror
vpin refout ibias 0

* clock
vclk clksrc 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n 19.5n 40n {ceil((clock_stop - clock_delay)/40n)})
rclk clksrc clk 100

* power-down inputs
vpd1 pdsrc1 0 {sleep1*vdd}
rpd1 pdsrc1 pd1 100
vpd2 pdsrc2 0 {sleep2*vdd}
rpd2 pdsrc2 pd2 100
vpd3 pdsrc3 0 {sleep3*vdd}
rpd3 pdsrc3 pd3 100
vpd4 pdsrc4 0 {sleep4*vdd}
rpd4 pdsrc4 pd4 100

* photodiodes from one vpd rail, each through its own 10 kohm and 10 nF
vbias vpdrail 0 {vpd}
rbias1 vpdrail cathode1 10k
ccouple1 cathode1 ina1 10n
xpd1 cathode1 inb1 junction1 photodiode
rbias2 vpdrail cathode2 10k
ccouple2 cathode2 ina2 10n
xpd2 cathode2 inb2 junction2 photodiode
rbias3 vpdrail cathode3 10k
ccouple3 cathode3 ina3 10n
xpd3 cathode3 inb3 junction3 photodiode
rbias4 vpdrail cathode4 10k
ccouple4 cathode4 ina4 10n
xpd4 cathode4 inb4 junction4 photodiode

* next-stage loads
xnext1 outp1 outn1 rail next_stage
xnext2 outp2 outn2 rail next_stage
xnext3 outp3 outn3 rail next_stage
xnext4 outp4 outn4 rail next_stage
