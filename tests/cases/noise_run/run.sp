* noise split case, a cut-down noise bench
.include cells.spice
.subckt flume_rx_core vdd vss ina inb outp outn ibias pd fast partial
xbias vdd vss ibias pd nb pb vbcg vhold bias
xtia vdd vss ina inb tiaa tiab vbcg nb vhold pd tia
xma vdd vss tiab tiaa map man nb ma
xbuf vdd vss map man outp outn nb pd buf
xlpf vss outp outn filtp filtn fast partial lpf
xgm vdd vss filtp filtn ina inb pb gm
cwtiaa tiaa vss 20f
.ends flume_rx_core
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
rbias vpdrail cathode 10k
xpd cathode inb junction photodiode
.control
noise v(outp,outn) iph dec 20 10k 400meg 1
.endc
.end
